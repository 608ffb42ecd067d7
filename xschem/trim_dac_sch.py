import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic_text import S  # noqa: E402

s=S("TRIM DAC ON PG")
for p in "VDDA VSSA PG X".split(): s.pin('io',p)
for p in "TP0 TP1 TP2 TP3 TP4 TN0 TN1 TN2 TN3 TN4 HP HN".split(): s.pin('i',p)
s.section("FINGERS")
s.mos('pmos','MT0','X','FG0','VDDA','VDDA','0.54u','1u','LSB, 0.016 x M20: narrower than the ratio of widths, since a narrow finger carries more per micron',m=1)
s.mos('pmos','MT1','X','FG1','VDDA','VDDA','0.54u','1u','bit 1, two LSB fingers',m=2)
s.mos('pmos','MT2','X','FG2','VDDA','VDDA','0.54u','1u','bit 2',m=4)
s.mos('pmos','MT3','X','FG3','VDDA','VDDA','0.54u','1u','bit 3',m=8)
s.mos('pmos','MT4','X','FG4','VDDA','VDDA','0.54u','1u','bit 4',m=16)
s.mos('pmos','MTH','X','FGH','VDDA','VDDA','0.26u','1u','half step: on outside the comparisons, so the search rounds',m=1)
s.section("GATE SWITCHES")
for k in range(5):
    s.mos('pmos','MS%d'%k,'FG%d'%k,'TN%d'%k,'PG','VDDA','0.5u','0.13u','pass to PG while the bit is set' if k==0 else '')
    s.mos('pmos','MU%d'%k,'FG%d'%k,'TP%d'%k,'VDDA','VDDA','0.3u','0.13u','holds the idle finger off at VDDA' if k==0 else '')
s.mos('pmos','MSH','FGH','HN','PG','VDDA','0.5u','0.13u','')
s.mos('pmos','MUH','FGH','HP','VDDA','VDDA','0.3u','0.13u','')
s.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), 'trim_dac.sch'))
