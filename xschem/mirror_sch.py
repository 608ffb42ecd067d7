import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic_grid import heading, pmos, write  # noqa: E402

TITLE = "PMOS MIRROR 1 : 3.75 WITH ITS UNIT TRIM FINGERS"
UNITS = 31
ports = [("VDDA", "io"), ("VSSA", "io"), ("PG", "io"), ("VIN", "io"), ("X", "io")]
ports += [(f"FD{k}", "io") for k in range(UNITS)] + [("FDH", "io")]
devices = [heading(TITLE)]
devices.append(pmos("M20", "VIN", "PG", "VDDA", "VDDA", "24u", "0.6u", ng=4,
                    note="input, 4 fingers of 6u x 0.6u: gm/ID near 12 at 31.9 uA keeps C(PG) under 1 pF, and the trim removes the mismatch"))
devices.append(pmos("M21", "X", "PG", "VDDA", "VDDA", "90u", "0.6u", ng=15,
                    note="output, 15 fingers of M20's size; the trim fingers and the half step make up 4.0 at trim code 15"))
devices.append(heading("UNIT TRIM FINGERS"))
devices.append(heading("One finger a trim step, each drain steered by the trim DAC, so the step DNL is one finger's mismatch and not that of a binary carry."))
for k in range(UNITS):
    devices.append(pmos(f"MT{k}", f"FD{k}", "PG", "VDDA", "VDDA", "0.33u", "0.6u",
                        note="0.016 of M20: narrower than the ratio of widths (0.38u), since a narrow finger carries more per micron; 0.33u keeps 5.5 % of range at ss_cold" if k == 0 else ""))
devices.append(pmos("MTH", "FDH", "PG", "VDDA", "VDDA", "0.17u", "0.6u",
                    note="half step: into X outside the comparisons, so the search rounds"))
write(__file__, ports, devices, columns=8)
