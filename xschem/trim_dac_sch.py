import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic_grid import cmim, cpara, heading, nmos, pmos, rppd, write  # noqa: E402

TITLE = "TRIM DAC ON PG, STEERED AT THE DRAINS"
ports = [("VDDA", "io"), ("VSSA", "io"), ("PG", "io"), ("X", "io"), ("DUMP", "io"), ("TP0", "in"), ("TP1", "in"), ("TP2", "in"), ("TP3", "in"), ("TP4", "in"), ("TN0", "in"), ("TN1", "in"), ("TN2", "in"), ("TN3", "in"), ("TN4", "in"), ("HP", "in"), ("HN", "in")]
devices = [heading(TITLE)]
devices.append(heading("FINGERS"))
devices.append(pmos('MT0', 'FD0', 'PG', 'VDDA', 'VDDA', '0.33u', '0.6u', m=1, note='LSB: narrower than the ratio of widths (0.38u), since a narrow finger carries more per micron; 0.33u keeps 5.5 % of range at ss_cold'))
devices.append(pmos('MT1', 'FD1', 'PG', 'VDDA', 'VDDA', '0.33u', '0.6u', m=2, note='bit 1, two LSB fingers'))
devices.append(pmos('MT2', 'FD2', 'PG', 'VDDA', 'VDDA', '0.33u', '0.6u', m=4, note='bit 2'))
devices.append(pmos('MT3', 'FD3', 'PG', 'VDDA', 'VDDA', '0.33u', '0.6u', m=8, note='bit 3'))
devices.append(pmos('MT4', 'FD4', 'PG', 'VDDA', 'VDDA', '0.33u', '0.6u', m=16, note='bit 4'))
devices.append(pmos('MTH', 'FDH', 'PG', 'VDDA', 'VDDA', '0.17u', '0.6u', m=1, note='half step: into X outside the comparisons, so the search rounds'))
devices.append(heading("DRAIN STEERING"))
devices.append(heading("Every finger stays on PG and only its drain is steered, because a gate switched from VDDA onto PG kicks PG by some 17 mV for bit 4 and the output needs hundreds of ns to recover."))
for k in range(5):
    devices.append(pmos(f"MX{k}", "X", f"TN{k}", f"FD{k}", "VDDA", "0.5u", "0.13u", m=2**k,
                        note="to X while the bit is set; width scales with the finger, about 1 mV drop" if k == 0 else ""))
    devices.append(pmos(f"MD{k}", "DUMP", f"TP{k}", f"FD{k}", "VDDA", "0.5u", "0.13u", m=2**k,
                        note="to the array dump while the bit is clear" if k == 0 else ""))
devices.append(pmos('MXH', 'X', 'HN', 'FDH', 'VDDA', '0.5u', '0.13u'))
devices.append(pmos('MDH', 'DUMP', 'HP', 'FDH', 'VDDA', '0.5u', '0.13u'))
write(__file__, ports, devices, columns=4)
