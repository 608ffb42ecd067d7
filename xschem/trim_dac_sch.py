import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic_grid import heading, pmos, write  # noqa: E402

TITLE = "TRIM DAC: DRAIN STEERING OF THE UNIT FINGERS"
UNITS = 31
ports = [("VDDA", "io"), ("VSSA", "io"), ("X", "io"), ("DUMP", "io")]
ports += [(f"FD{k}", "io") for k in range(UNITS)] + [("FDH", "io")]
ports += [(f"TP{k}", "in") for k in range(UNITS)] + [(f"TN{k}", "in") for k in range(UNITS)]
ports += [("HP", "in"), ("HN", "in")]
devices = [heading(TITLE)]
devices.append(heading("The fingers sit in the mirror's array on PG and only their drains are steered, because a gate switched from VDDA onto PG kicks PG and the output needs hundreds of ns to recover."))
for k in range(UNITS):
    devices.append(pmos(f"MX{k}", "X", f"TN{k}", f"FD{k}", "VDDA", "0.5u", "0.13u",
                        note="to X while the trim code exceeds the finger's number, about 1 mV drop" if k == 0 else ""))
    devices.append(pmos(f"MD{k}", "DUMP", f"TP{k}", f"FD{k}", "VDDA", "0.5u", "0.13u",
                        note="to the array dump otherwise" if k == 0 else ""))
devices.append(pmos("MXH", "X", "HN", "FDH", "VDDA", "0.5u", "0.13u"))
devices.append(pmos("MDH", "DUMP", "HP", "FDH", "VDDA", "0.5u", "0.13u"))
write(__file__, ports, devices, columns=8)
