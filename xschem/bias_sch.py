import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic_grid import nmos, pmos, cmim, cpara, rhigh, write

ports = [("VDDA", "io"), ("VSSA", "io"), ("IBIAS", "in"), ("NB", "out"), ("NC", "out"),
         ("IB_OTA", "out"), ("IB_CCII", "out"), ("VCM", "out")]
d = []

# REFERENCE
d.append(nmos("MR", "REFD", "NBR", "VSSA", "VSSA", "10.4u", "56u", ng=8, note="8 array units, 125 nA each"))
d.append(nmos("MRC", "IBIAS", "IBIAS", "REFD", "VSSA", "4u", "0.5u", note="as MF at a third of its current, so MR sees the array's drain voltage, NBR plus 40 mV"))
d.append(nmos("MF", "VDDA", "IBIAS", "NBR", "VSSA", "4u", "0.5u", note="follower charges NBR so IBIAS only charges CPIN, weak inversion for damping gm"))
d.append(nmos("MK", "NBR", "NBR", "VSSA", "VSSA", "3.9u", "3.5u", ng=3, note="about 3 uA for the follower, short to keep NBR light"))
d.append(rhigh("RZ", "IBIAS", "PINC", "0.5u", "4u", "VSSA", note="13 kOhm zero with CPIN, damps the follower loop after the start-up charge"))
d.append(cmim("CPIN", "PINC", "VSSA", "33u", "33u", note="1.6 pF, dominant pole of the follower loop"))

# START-UP
# IBIAS ramps with the supply, so on its own it brings the pin up only 1 us after VDDA.
# MSU charges the pin until MSN sees NBR near its final value, then MSR latches SU high.
d.append(pmos("MSU", "IBIAS", "SU", "VDDA", "VDDA", "1u", "4u", note="long for a peak of about 3.4 uA at ss_cold and at ff_cold"))
d.append(cmim("CSU", "SU", "VSSA", "10u", "10u", note="0.15 pF holds SU low against the gate coupling of MSU during the ramp"))
d.append(nmos("MSN", "SX", "NBR", "VSSA", "VSSA", "0.65u", "8u", note="0.25 uA 10 mV to 30 mV below the final NBR, short to keep its gate charge off SX"))
d.append(cmim("CSX", "SX", "VDDA", "4u", "4u", note="smallest plate that holds SX at VDDA during the ramp"))
d.append(pmos("MSR", "SU", "SX", "VDDA", "VDDA", "1u", "0.5u", note="short, lifts SU within tens of ns, no current once latched"))

# PMOS BIAS LINE
d.append(nmos("MPN", "PBD", "NBR", "VSSA", "VSSA", "2.6u", "56u", ng=2, note="two array units, so PB carries 0.25 uA"))
d.append(nmos("MPNC", "PB", "PB", "PBD", "VSSA", "1u", "1u", note="drops PBD near the array's drain voltage, so the ratio holds within 2 %"))
d.append(pmos("MPB", "PB", "PB", "VDDA", "VDDA", "1u", "1u", note="0.25 uA diode, the PMOS unit, small so PB slews fast at power-up"))
d.append(pmos("MOTA", "IB_OTA", "PB", "VDDA", "VDDA", "1u", "1u", m=8, note="2 uA to the OTA"))
d.append(pmos("MCCII", "IB_CCII", "PB", "VDDA", "VDDA", "1u", "1u", m=8, note="2 uA to the CCII"))

# CASCODE GATE
d.append(pmos("MNCP", "NC", "PB", "VDDA", "VDDA", "1u", "1u", m=3, note="0.75 uA, so NC recovers from the array's kick before NB settles"))
d.append(nmos("MNCC", "NC", "NC", "NCX", "VSSA", "0.8u", "1u", m=6, note="6 array cascodes"))
d.append(nmos("MNCS", "NCX", "NCX", "VSSA", "VSSA", "1.3u", "9.3u", note="6 units of density on a sixth of the length, so NCX sits near NB"))
d.append(cmim("CNCV", "NC", "VDDA", "26u", "26u", note="1 pF lifts NC with the supply and holds it while the cascodes turn on"))

# NB BUFFER
d.append(pmos("MT", "TAIL", "PB", "VDDA", "VDDA", "1u", "1u", m=16, note="4 uA tail"))
d.append(pmos("M1", "N0", "NBR", "TAIL", "TAIL", "20u", "2.5u", note="weak inversion pair, 50 um2 for offset, own well"))
d.append(pmos("M2", "N1", "NBO", "TAIL", "TAIL", "20u", "2.5u", note="feedback side"))
d.append(nmos("M3", "N0", "N0", "VSSA", "VSSA", "0.3u", "8u", m=59, note="diode, 59 of 60 parts of the left current, strong inversion so N0 stays above 0.15 V at ff and 105 C"))
d.append(nmos("M4", "N1", "N0", "VSSA", "VSSA", "0.3u", "8u", m=59, note="mirror of M3"))
d.append(nmos("M5", "N1", "N1", "VSSA", "VSSA", "0.3u", "8u", note="takes the excess, about 25 nA at rest"))
d.append(nmos("M6", "P6", "N1", "VSSA", "VSSA", "0.3u", "8u", m=3, note="excess times 3, small to keep the N1 pole high"))
d.append(rhigh("R7", "VDDA", "P7", "0.5u", "36u", "VSSA", note="120 kOhm, 10 mV at rest, raises the pull-up gain at large excess so NB slews at ss_hot"))
d.append(pmos("M7", "P6", "P6", "P7", "VDDA", "0.5u", "1u", note="pull-up mirror input, small for the P6 pole"))
d.append(pmos("M8", "NBO", "P6", "VDDA", "VDDA", "0.5u", "1u", m=12, note="pull-up, 1.2 uA at rest, up to 200 uA at full excess"))
d.append(nmos("M9", "NBO", "N0", "VSSA", "VSSA", "0.3u", "8u", m=36, note="pull-down, 1.2 uA at rest"))
d.append(rhigh("RS", "NBO", "NB", "2.7u", "0.96u", "VSSA", note="560 Ohm, zero with the 136 pF line near the crossover of the buffer loop"))

# VCM REFERENCE
d.append(rhigh("RV1", "VDDA", "VREF", "0.5u", "440u", "VSSA", note="1.3 MOhm"))
d.append(rhigh("RV2", "VREF", "VSSA", "0.5u", "372u", "VSSA", note="1.1 MOhm, VREF is 0.458 VDDA at 0.5 uA"))

# VCM AMPLIFIER
d.append(pmos("MNBP", "NBIAS", "PB", "VDDA", "VDDA", "1u", "1u", note="0.25 uA into the NMOS bias diode"))
d.append(nmos("MNBD", "NBIAS", "NBIAS", "VSSA", "VSSA", "1u", "4u", note="NMOS unit, 0.25 uA"))
d.append(nmos("MVT", "VTAIL", "NBIAS", "VSSA", "VSSA", "1u", "4u", m=2, note="0.5 uA tail"))
d.append(nmos("MVA", "VA", "VREF", "VTAIL", "VSSA", "16u", "4u", note="weak inversion keeps the tail saturated at 1.08 V, long for gain"))
d.append(nmos("MVB", "VD", "VCM", "VTAIL", "VSSA", "16u", "4u", note="feedback side"))
d.append(pmos("MVC", "VD", "VD", "VDDA", "VDDA", "3u", "2u", note="load diode at the density of MVP, so VD sits at VA"))
d.append(pmos("MVD", "VA", "VD", "VDDA", "VDDA", "3u", "2u", note="load mirror, VA drives the pull-up"))

# CLASS AB OUTPUT
d.append(pmos("MVP", "VCM", "VA", "VDDA", "VDDA", "8u", "0.5u", note="pull-up, twice MRP1, about 1 uA at rest, wide for a small swing at 10 uA"))
d.append(nmos("MVN", "VCM", "VN", "VSSA", "VSSA", "4u", "0.5u", note="pull-down, twice MRN1"))
d.append(pmos("MFP", "VN", "VBP", "VA", "VA", "1u", "0.5u", note="floating control, same as MRP2"))
d.append(nmos("MFN", "VA", "VBN", "VN", "VSSA", "0.5u", "0.5u", note="floating control, same as MRN2"))
d.append(pmos("MFS", "VA", "PB", "VDDA", "VDDA", "1u", "1u", m=2, note="0.5 uA through the floating pair"))
d.append(nmos("MFK", "VN", "NBIAS", "VSSA", "VSSA", "1u", "4u", m=2, note="0.5 uA out of the floating pair, matched to MFS through PB"))
d.append(cmim("CC1", "VCM", "VA", "20u", "20u", note="0.6 pF Miller"))
d.append(cmim("CC2", "VCM", "VN", "20u", "20u", note="0.6 pF Miller"))

# CLASS AB BIAS REPLICAS
d.append(pmos("MRP1", "RP", "RP", "VDDA", "VDDA", "4u", "0.5u", note="replica of MVP at half size"))
d.append(pmos("MRP2", "VBP", "VBP", "RP", "RP", "1u", "0.5u", note="replica of MFP"))
d.append(nmos("MRPK", "VBP", "NBIAS", "VSSA", "VSSA", "1u", "4u", note="0.25 uA"))
d.append(pmos("MRNS", "VBN", "PB", "VDDA", "VDDA", "1u", "1u", note="0.25 uA"))
d.append(nmos("MRN2", "VBN", "VBN", "RN", "VSSA", "0.5u", "0.5u", note="replica of MFN"))
d.append(nmos("MRN1", "RN", "RN", "VSSA", "VSSA", "2u", "0.5u", note="replica of MVN at half size"))

d.append(cpara("CNB", "NB", "VSSA", "100f", note="NB route to the array"))
d.append(cpara("CNC", "NC", "VSSA", "100f", note="NC route to the array"))
d.append(cpara("CVCM", "VCM", "VSSA", "50f", note="VCM route to the comparator"))
d.append(cpara("CPB", "PB", "VSSA", "30f", note="PB route to 40 mirror units"))

write(__file__, ports, d, columns=5)
