import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic_grid import nmos, pmos, cmim, cpara, rhigh, write

ports = [("VDDA", "io"), ("VSSA", "io"), ("SUM", "io"), ("VCM", "in"), ("IREF", "io"), ("IREF_EN", "in"), ("RST", "in"), ("STB", "in"), ("CMP", "out")]
d = []

# control inverters
d.append(pmos("M1", "RSTB", "RST", "VDDA", "VDDA", "1u", "0.13u", note="RST inverter, minimum"))
d.append(nmos("M2", "RSTB", "RST", "VSSA", "VSSA", "0.5u", "0.13u", note="RST inverter, minimum"))
d.append(pmos("M3", "ENB", "IREF_EN", "VDDA", "VDDA", "1u", "0.13u", note="IREF_EN inverter, minimum"))
d.append(nmos("M4", "ENB", "IREF_EN", "VSSA", "VSSA", "0.5u", "0.13u", note="IREF_EN inverter, minimum"))

# summing node
d.append(cmim("C1", "SUM", "VSSA", "13u", "13u", note="0.25 pF, about 20 mV for 0.125 uA over 100 ns with the node parasitics"))
d.append(nmos("M5", "SUM", "RST", "VCM", "VSSA", "2u", "0.13u", note="reset switch, settles SUM in the reset cycle"))
d.append(pmos("M6", "SUM", "RSTB", "VCM", "VDDA", "4u", "0.13u", note="reset switch, PMOS half"))
d.append(nmos("M7", "SUM", "IREF_EN", "IREF", "VSSA", "16u", "0.13u", ng=4, note="IREF switch, carries 127.5 uA"))
d.append(pmos("M8", "SUM", "ENB", "IREF", "VDDA", "16u", "0.13u", ng=4, note="IREF switch, PMOS half"))

# clamp and preamp bias, on while IREF_EN is high
d.append(rhigh("R1", "VDDA", "RB", "0.5u", "600u", "VSSA", note="about 0.5 uA clamp and preamp bias"))
d.append(pmos("M9", "RB", "ENB", "NBC", "VDDA", "1u", "0.13u", note="bias enable"))
d.append(nmos("M10", "NBC", "NBC", "VSSA", "VSSA", "1u", "2u", note="bias diode"))
d.append(nmos("M11", "NBC", "ENB", "VSSA", "VSSA", "0.5u", "0.13u", note="holds the bias off when idle"))
d.append(nmos("M12", "PBC", "NBC", "VSSA", "VSSA", "1u", "2u", note="feeds the PMOS bias diode, 1:1"))
d.append(pmos("M13", "PBC", "PBC", "VDDA", "VDDA", "2u", "2u", note="PMOS bias diode"))
d.append(pmos("M14", "PBC", "IREF_EN", "VDDA", "VDDA", "0.5u", "0.13u", note="holds the PMOS bias off when idle"))

# upper clamp
d.append(nmos("M15", "VBP", "NBC", "VSSA", "VSSA", "0.5u", "2u", note="reference current Ir, half the bias"))
d.append(pmos("M16", "VBP", "VBP", "VCM", "VDDA", "4u", "1u", m=4, note="reference diode on VCM, 16 times M17"))
d.append(pmos("M17", "GU", "VBP", "SUM", "VDDA", "1u", "1u", note="sense, trips at 4 Ir, about VCM+150 mV"))
d.append(nmos("M18", "GU", "NBC", "VSSA", "VSSA", "1u", "2u", m=2, note="sense load 4 Ir"))
d.append(nmos("M19", "GU", "ENB", "VSSA", "VSSA", "0.5u", "0.13u", note="clamp off when idle"))
d.append(nmos("M20", "SUM", "GU", "VSSA", "VSSA", "2u", "0.25u", note="clamp, sinks 12 uA with a small gate"))

# lower clamp
d.append(pmos("M21", "VBN", "PBC", "VDDA", "VDDA", "1u", "2u", note="reference current Ir, equal to M15"))
d.append(nmos("M22", "VBN", "VBN", "VCM", "VSSA", "4u", "1u", m=4, note="reference diode on VCM, 16 times M23"))
d.append(nmos("M23", "GL", "VBN", "SUM", "VSSA", "1u", "1u", note="sense, trips at 4 Ir, about VCM-150 mV"))
d.append(pmos("M24", "GL", "PBC", "VDDA", "VDDA", "2u", "2u", m=2, note="sense load 4 Ir"))
d.append(pmos("M25", "GL", "IREF_EN", "VDDA", "VDDA", "0.5u", "0.13u", note="clamp off when idle"))
d.append(pmos("M26", "SUM", "GL", "VDDA", "VDDA", "4u", "0.25u", note="clamp, sources 12 uA"))

# preamplifier
d.append(nmos("M27", "PT", "NBC", "VSSA", "VSSA", "1u", "2u", m=4, note="preamp tail 2 uA"))
d.append(nmos("M28", "PN", "SUM", "PT", "VSSA", "8u", "2u", ng=2, note="preamp pair, static, keeps the latch kickback off SUM"))
d.append(nmos("M29", "PP", "VCM", "PT", "VSSA", "8u", "2u", ng=2, note="preamp pair, matched to M28"))
d.append(rhigh("R2", "VDDA", "PN", "0.5u", "74u", "VSSA", note="200 kOhm, gain about 4"))
d.append(rhigh("R3", "VDDA", "PP", "0.5u", "74u", "VSSA", note="200 kOhm, matched to R2"))

# strongarm latch
d.append(nmos("M30", "TL", "STB", "VSSA", "VSSA", "4u", "0.13u", note="latch tail, clocked"))
d.append(nmos("M31", "DP", "PP", "TL", "VSSA", "4u", "0.5u", ng=2, note="latch input, 4 um2 for offset"))
d.append(nmos("M32", "DN", "PN", "TL", "VSSA", "4u", "0.5u", ng=2, note="latch input, matched to M31"))
d.append(nmos("M33", "ON", "OP", "DP", "VSSA", "2u", "0.5u", note="cross pair, 1 um2 for offset"))
d.append(nmos("M34", "OP", "ON", "DN", "VSSA", "2u", "0.5u", note="cross pair, matched to M33"))
d.append(pmos("M35", "ON", "OP", "VDDA", "VDDA", "2u", "0.5u", note="cross pair, 1 um2 for offset"))
d.append(pmos("M36", "OP", "ON", "VDDA", "VDDA", "2u", "0.5u", note="cross pair, matched to M35"))
d.append(pmos("M37", "ON", "STB", "VDDA", "VDDA", "0.5u", "0.13u", note="precharge"))
d.append(pmos("M38", "OP", "STB", "VDDA", "VDDA", "0.5u", "0.13u", note="precharge"))
d.append(pmos("M39", "DP", "STB", "VDDA", "VDDA", "0.5u", "0.13u", note="precharge"))
d.append(pmos("M40", "DN", "STB", "VDDA", "VDDA", "0.5u", "0.13u", note="precharge"))

# latch outputs and sr latch
d.append(pmos("M41", "SET", "ON", "VDDA", "VDDA", "1u", "0.13u", note="equal load on ON whatever the SR state"))
d.append(nmos("M42", "SET", "ON", "VSSA", "VSSA", "0.5u", "0.13u", note="minimum"))
d.append(pmos("M43", "CLR", "OP", "VDDA", "VDDA", "1u", "0.13u", note="equal load on OP whatever the SR state"))
d.append(nmos("M44", "CLR", "OP", "VSSA", "VSSA", "0.5u", "0.13u", note="minimum"))
d.append(pmos("M45", "NA", "CLR", "VDDA", "VDDA", "1u", "0.13u", note="NOR latch, minimum"))
d.append(pmos("M46", "Q", "QB", "NA", "VDDA", "1u", "0.13u", note="NOR latch, minimum"))
d.append(nmos("M47", "Q", "CLR", "VSSA", "VSSA", "0.5u", "0.13u", note="NOR latch, minimum"))
d.append(nmos("M48", "Q", "QB", "VSSA", "VSSA", "0.5u", "0.13u", note="NOR latch, minimum"))
d.append(pmos("M49", "NB", "SET", "VDDA", "VDDA", "1u", "0.13u", note="NOR latch, minimum"))
d.append(pmos("M50", "QB", "Q", "NB", "VDDA", "1u", "0.13u", note="NOR latch, minimum"))
d.append(nmos("M51", "QB", "SET", "VSSA", "VSSA", "0.5u", "0.13u", note="NOR latch, minimum"))
d.append(nmos("M52", "QB", "Q", "VSSA", "VSSA", "0.5u", "0.13u", note="NOR latch, minimum"))

# output
d.append(pmos("M53", "CMP", "QB", "VDDA", "VDDA", "2u", "0.13u", note="output driver"))
d.append(nmos("M54", "CMP", "QB", "VSSA", "VSSA", "1u", "0.13u", note="output driver"))
d.append(pmos("M55", "QD", "Q", "VDDA", "VDDA", "2u", "0.13u", note="dummy, balances Q and QB"))
d.append(nmos("M56", "QD", "Q", "VSSA", "VSSA", "1u", "0.13u", note="dummy, balances Q and QB"))

# wire loads
d.append(cpara("C2", "SUM", "VSSA", "20f", note="line to the cascode"))
d.append(cpara("C3", "CMP", "VSSA", "5f", note="line to the logic"))

write(__file__, ports, d, columns=6)
