import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic_text import S  # noqa: E402

s=S("TRIM DAC ON PG, STEERED AT THE DRAINS")
for p in "VDDA VSSA PG X DUMP".split(): s.pin('io',p)
for p in "TP0 TP1 TP2 TP3 TP4 TN0 TN1 TN2 TN3 TN4 HP HN".split(): s.pin('i',p)
s.section("FINGERS")
s.mos('pmos','MT0','FD0','PG','VDDA','VDDA','0.54u','1u','LSB, 0.016 x M20: narrower than the ratio of widths, since a narrow finger carries more per micron',m=1)
s.mos('pmos','MT1','FD1','PG','VDDA','VDDA','0.54u','1u','bit 1, two LSB fingers',m=2)
s.mos('pmos','MT2','FD2','PG','VDDA','VDDA','0.54u','1u','bit 2',m=4)
s.mos('pmos','MT3','FD3','PG','VDDA','VDDA','0.54u','1u','bit 3',m=8)
s.mos('pmos','MT4','FD4','PG','VDDA','VDDA','0.54u','1u','bit 4',m=16)
s.mos('pmos','MTH','FDH','PG','VDDA','VDDA','0.26u','1u','half step: into X outside the comparisons, so the search rounds',m=1)
s.section("DRAIN STEERING")
s.lines.append("T {Every finger stays on PG and only its drain is steered, because a gate switched from VDDA onto PG kicks PG by some 17 mV for bit 4 and the output needs hundreds of ns to recover.} -20 %d 0 0 0.2 0.2 {}" % (s.y + 10))
s.y += 60
for k in range(5):
    s.mos('pmos','MX%d'%k,'X','TN%d'%k,'FD%d'%k,'VDDA','0.5u','0.13u','to X while the bit is set; width scales with the finger, about 1 mV drop' if k==0 else '',m=2**k)
    s.mos('pmos','MD%d'%k,'DUMP','TP%d'%k,'FD%d'%k,'VDDA','0.5u','0.13u','to the array dump while the bit is clear' if k==0 else '',m=2**k)
s.mos('pmos','MXH','X','HN','FDH','VDDA','0.5u','0.13u','')
s.mos('pmos','MDH','DUMP','HP','FDH','VDDA','0.5u','0.13u','')
s.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), 'trim_dac.sch'))
