import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic_text import S  # noqa: E402

s=S("REGULATED CASCODE PAIR")
for p in "VDDA VSSA X CG OUT SUM".split(): s.pin('io',p)
for p in "SP SN".split(): s.pin('i',p)
s.section("CASCODES")
s.mos('pmos','M23O','OUT','GO','X','VDDA','64u','0.25u','to OUT: saturated at 127.5 uA with 120 mV across it at ss, VDDA 1.08 V, OUT 0.70 V',ng=16)
s.mos('pmos','M23S','SUM','GS','X','VDDA','64u','0.25u','to SUM, equal to M23O so the trim sees the output device',ng=16)
s.section("GATE STEERING")
s.mos('nmos','MGON','GO','SN','CG','VSSA','2u','0.13u','OTA to M23O while SEL is low')
s.mos('pmos','MGOP','GO','SP','CG','VDDA','2u','0.13u','')
s.mos('nmos','MGSN','GS','SP','CG','VSSA','2u','0.13u','OTA to M23S while SEL is high')
s.mos('pmos','MGSP','GS','SN','CG','VDDA','2u','0.13u','')
s.mos('pmos','MUO','GO','SN','VDDA','VDDA','1u','0.13u','idle gate held at VDDA')
s.mos('pmos','MUS','GS','SP','VDDA','VDDA','1u','0.13u','')
s.section("WIRE LOADS")
s.cpara('C1','GO','VSSA','15f','')
s.cpara('C2','GS','VSSA','15f','')
s.cpara('C3','OUT','VSSA','30f','OUT wire to the pad')
s.cpara('C4','SUM','VSSA','20f','')
s.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), 'cascode.sch'))
