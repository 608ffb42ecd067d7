import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic_grid import cmim, cpara, heading, nmos, pmos, rppd, write  # noqa: E402

TITLE = "REGULATED CASCODE PAIR"
ports = [("VDDA", "io"), ("VSSA", "io"), ("X", "io"), ("CG", "io"), ("OUT", "io"), ("SUM", "io"), ("SP", "in"), ("SN", "in")]
devices = [heading(TITLE)]
devices.append(heading("CASCODES"))
devices.append(pmos('M23O', 'OUT', 'GO', 'X', 'VDDA', '64u', '0.25u', ng=16, note='to OUT: saturated at 127.5 uA with 120 mV across it at ss, VDDA 1.08 V, OUT 0.70 V'))
devices.append(pmos('M23S', 'SUM', 'GS', 'X', 'VDDA', '64u', '0.25u', ng=16, note='to SUM, equal to M23O so the trim sees the output device'))
devices.append(heading("GATE STEERING"))
devices.append(nmos('MGON', 'GO', 'SN', 'CG', 'VSSA', '2u', '0.13u', note='OTA to M23O while SEL is low'))
devices.append(pmos('MGOP', 'GO', 'SP', 'CG', 'VDDA', '2u', '0.13u'))
devices.append(nmos('MGSN', 'GS', 'SP', 'CG', 'VSSA', '2u', '0.13u', note='OTA to M23S while SEL is high'))
devices.append(pmos('MGSP', 'GS', 'SN', 'CG', 'VDDA', '2u', '0.13u'))
devices.append(pmos('MUO', 'GO', 'SN', 'VDDA', 'VDDA', '1u', '0.13u', note='idle gate held at VDDA'))
devices.append(pmos('MUS', 'GS', 'SP', 'VDDA', 'VDDA', '1u', '0.13u'))
devices.append(heading("WIRE LOADS"))
devices.append(cpara('C1', 'GO', 'VSSA', '15f'))
devices.append(cpara('C2', 'GS', 'VSSA', '15f'))
devices.append(cpara('C3', 'OUT', 'VSSA', '30f', note='OUT wire to the pad'))
devices.append(cpara('C4', 'SUM', 'VSSA', '20f'))
write(__file__, ports, devices, columns=4)
