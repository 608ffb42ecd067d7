import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic_grid import nmos, pmos, cpara, write

UNIT_W, UNIT_L = 1.3, 56
ports = [("VDDA", "io"), ("VSSA", "io"), ("VIN", "io"), ("DUMP", "io"), ("NB", "in"), ("NC", "in")]
ports += [(f"D{k}", "in") for k in range(8)] + [(f"DB{k}", "in") for k in range(8)]

devices = []
for k in range(8):
    n = 2 ** k
    source_note = {0: "unit, 1.3u by 56u gives 0.6 % sigma at 125 nA",
                   7: "ng, not m, because the kit gives m copies one width draw"}.get(k, f"bit {k}, {n} fingers of the unit")
    devices.append(nmos(f"MS{k}", f"drain{k}", "NB", "VSSA", "VSSA", f"{n * UNIT_W:g}u", f"{UNIT_L}u", ng=n, note=source_note))
    devices.append(nmos(f"MC{k}", f"common{k}", "NC", f"drain{k}", "VSSA", "0.8u", "1u", m=n,
                        note="cascode in weak inversion, saturated from 0.1 V" if k == 0 else f"bit {k} cascode"))
    devices.append(nmos(f"MA{k}", "VIN", f"D{k}", f"common{k}", "VSSA", "0.5u", "0.13u", m=n,
                        note="to VIN, minimum length for the least gate area on VIN" if k == 0 else f"bit {k} to VIN"))
    devices.append(nmos(f"MD{k}", "DUMP", f"DB{k}", f"common{k}", "VSSA", "0.5u", "0.13u", m=n,
                        note="to DUMP, same as MA0" if k == 0 else f"bit {k} to DUMP"))

devices.append(nmos("MSK", "drainkeep", "NB", "VSSA", "VSSA", f"{UNIT_W:g}u", f"{UNIT_L}u",
                    note="one unit always into DUMP keeps the holder biased at code 255"))
devices.append(nmos("MCK", "DUMP", "NC", "drainkeep", "VSSA", "0.8u", "1u", note="its cascode"))
devices.append(pmos("MH", "DUMP", "DUMP", "VDDA", "VDDA", "100u", "0.3u", ng=10,
                    note="DUMP holder, wide so 32 uA drops under 0.4 V at typical"))
devices.append(cpara("CNB", "NB", "VSSA", "200f", note="NB route across the array"))
devices.append(cpara("CNC", "NC", "VSSA", "150f", note="NC route"))
devices.append(cpara("CVIN", "VIN", "VSSA", "100f", note="VIN route"))
devices.append(cpara("CDUMP", "DUMP", "VSSA", "100f", note="DUMP route"))
write(__file__, ports, devices, columns=4)
