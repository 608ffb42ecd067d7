import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic_grid import nmos, pmos, cmim, cpara, rhigh, write

ports = [("VDDA", "io"), ("VSSA", "io"), ("INP", "in"), ("INN", "in"), ("OUT", "out"), ("PG", "in"), ("IB", "io")]
d = []

# bias
d.append(rhigh("R1", "IB", "NB", "0.5u", "18u", "VSSA", note="lifts IB about 0.1 V above NB to bias the NMOS cascodes"))
d.append(nmos("M1", "NB", "NB", "VSSA", "VSSA", "0.5u", "2u", m=16, note="floor diode, 16 units of 125 nA"))
d.append(pmos("M2", "NR", "PG", "VDDA", "VDDA", "0.65u", "1u", note="replica of M20 (40u/1u), 1/50 of its current at its larger VSD"))
d.append(nmos("M3", "NR", "NR", "VSSA", "VSSA", "0.5u", "2u", m=4, note="replica diode, 4 units"))
d.append(nmos("M4", "VS", "NB", "VSSA", "VSSA", "0.5u", "2u", m=2, note="floor tail 0.25 uA, sets the loop crossing at code 1"))
d.append(nmos("M5", "VS", "NR", "VSSA", "VSSA", "0.5u", "2u", m=24, note="code tail, 6 times the replica current"))
d.append(nmos("M6", "PB", "NB", "VSSA", "VSSA", "0.5u", "2u", note="PB takes half of the floor tail, so the fold keeps current at code 1"))
d.append(nmos("M7", "PB", "NR", "VSSA", "VSSA", "0.5u", "2u", m=6, note="PB takes a quarter of the code tail"))
d.append(pmos("M8", "PB", "PB", "VDDA", "VDDA", "4u", "4u", note="PB diode, a third of M14"))
d.append(pmos("M9", "PC", "PC", "VDDA", "VDDA", "0.2u", "1u", note="weak diode, leaves 0.13 V to 0.28 V on M14 and M15 at tt"))
d.append(nmos("M10", "PC", "NB", "VSSA", "VSSA", "0.5u", "2u", note="PC current, half of the floor tail"))
d.append(nmos("M11", "PC", "NR", "VSSA", "VSSA", "0.5u", "2u", m=6, note="PC current, a quarter of the code tail"))

# input pair and folded cascode
d.append(nmos("M12", "F1", "INP", "VS", "VSSA", "24u", "4u", ng=2, note="input pair, 96 um2 for offset, weak inversion"))
d.append(nmos("M13", "F2", "INN", "VS", "VSSA", "24u", "4u", ng=2, note="input pair, matched to M12"))
d.append(pmos("M14", "F1", "PB", "VDDA", "VDDA", "4u", "4u", m=3, note="fold source, 3/4 of the code tail, strong inversion"))
d.append(pmos("M15", "F2", "PB", "VDDA", "VDDA", "4u", "4u", m=3, note="fold source, matched to M14"))
d.append(pmos("M16", "D1", "PC", "F1", "VDDA", "8u", "0.5u", note="cascode, short for a fast fold node"))
d.append(pmos("M17", "OUT", "PC", "F2", "VDDA", "8u", "0.5u", note="cascode, matched to M16"))
d.append(nmos("M18", "D1", "IB", "E1", "VSSA", "16u", "2u", note="NMOS cascode, long for output resistance"))
d.append(nmos("M19", "OUT", "IB", "E2", "VSSA", "16u", "2u", note="NMOS cascode, matched to M18"))
d.append(nmos("M20", "E1", "D1", "VSSA", "VSSA", "1u", "4u", note="mirror, small for a fast pole, long for matching"))
d.append(nmos("M21", "E2", "D1", "VSSA", "VSSA", "1u", "4u", note="mirror, matched to M20"))

# load
d.append(rhigh("R2", "OUT", "OZ", "0.5u", "7.2u", "VSSA", note="21 kOhm, zero near 33 MHz with C1"))
d.append(cmim("C1", "OZ", "VSSA", "12.5u", "12.5u", note="0.23 pF, dominant pole with the cascode gate"))

# slew boost, off inside a 37 mV dead band
d.append(nmos("M22", "VDDA", "INP", "VD", "VSSA", "1u", "0.5u", note="detector pair, offset well inside the 37 mV dead band"))
d.append(nmos("M23", "PD", "INN", "VD", "VSSA", "1u", "0.5u", note="detector pair, matched to M22"))
d.append(nmos("M24", "VD", "NB", "VSSA", "VSSA", "0.5u", "2u", m=8, note="detector tail 1 uA"))
d.append(pmos("M25", "PD", "PD", "VDDA", "VDDA", "1u", "1u", note="copies the INN side current"))
d.append(pmos("M26", "UPD", "PD", "VDDA", "VDDA", "1u", "1u", m=2, note="twice the INN side current"))
d.append(pmos("M27", "UPU", "PD", "VDDA", "VDDA", "1u", "1u", m=2, note="twice the INN side current"))
d.append(nmos("M28", "UPD", "NB", "VSSA", "VSSA", "0.5u", "2u", m=12, note="1.5 uA, trips with 3/4 of the tail on INN"))
d.append(nmos("M29", "UPU", "NB", "VSSA", "VSSA", "0.5u", "2u", m=4, note="0.5 uA, trips with 1/4 of the tail on INN"))
d.append(nmos("M30", "OUT", "UPD", "BD", "VSSA", "2u", "0.13u", note="pull-down switch"))
d.append(nmos("M31", "BD", "NR", "VSSA", "VSSA", "0.5u", "2u", m=32, note="pull-down limit, 8 times the replica current"))
d.append(pmos("M32", "OUT", "UPU", "BU", "VDDA", "4u", "0.13u", note="pull-up switch"))
d.append(pmos("M33", "BU", "PB", "VDDA", "VDDA", "4u", "4u", m=4, note="pull-up limit, 4 times the PB current"))

# wire loads
d.append(cpara("C2", "OUT", "VSSA", "10f", note="line to the cascode gates"))
d.append(cpara("C3", "PG", "VSSA", "5f", note="line from the mirror"))

write(__file__, ports, d, columns=6)
