#!/usr/bin/env python3
import os
import sys

# ARRAY BITS
# Gate load of each steering switch, and wire to the array: 10 fF plus
# 0.5 fF per unit spanned (group k has 2^k units).
GATE_FF = [5, 7.3, 12, 21.3, 40, 77, 151.5, 300]
WIRE_FF = [10, 11, 12, 14, 18, 26, 42, 74]
NAND_UNITS = [1, 1, 2, 3, 5, 8, 16, 31]     # 0.5 um each, one per 12 fF of load
INV_UNITS = [1, 1, 1, 1, 1, 2, 3, 6]        # 1 um / 0.5 um each

UNITS = 31                                  # unit trim fingers
PAIRS = [(f"U{k}", f"TP{k}", f"TN{k}") for k in range(UNITS)]
PAIRS += [("HALF", "HP", "HN"), ("B0", "BP0", "BN0"), ("B1", "BP1", "BN1"), ("SEL", "SP", "SN")]

lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
         "T {Typed out by xschem/drivers_sch.py; edit that script, not this file} -600 -460 0 0 0.2 0.2 {}"]
label_count = 0


def fingers(width):
    return max(1, round(width / 2.0))


def um(value):
    return f"{value:g}u"


def label(x, y, name, left=False):
    global label_count
    label_count += 1
    flip = 0 if left else 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label_count} lab={name}}}")


def mos(kind, name, x, y, width, drain, gate, source):
    bulk = "VDDA" if kind == "pmos" else "VSSA"
    lines.append(f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 "
                 f"{{name={name} l=0.13u w={um(width)} ng={fingers(width)} m=1 "
                 f"model=sg13_lv_{kind} spiceprefix=X}}")
    top, bottom = (source, drain) if kind == "pmos" else (drain, source)
    label(x + 20, y - 30, top)
    label(x + 20, y + 30, bottom)
    label(x - 20, y, gate, left=True)
    label(x + 20, y, bulk)


def cpara(name, x, y, value, net):
    lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 "
                 f"{{name={name} model=cparasitic C={value}f spiceprefix=X}}")
    label(x, y - 30, net)
    label(x, y + 30, "VSSA")


def text(x, y, words):
    lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")


# PORTS
ports = [("iopin", "VDDA"), ("iopin", "VSSA")]
ports += [("ipin", f"C{k}") for k in range(8)]
ports += [("ipin", f"U{k}") for k in range(UNITS)]
ports += [("ipin", name) for name in ["HALF", "B0", "B1", "SEL"]]
ports += [("opin", f"D{k}") for k in range(8)]
ports += [("opin", f"DB{k}") for k in range(8)]
ports += [("opin", f"TP{k}") for k in range(UNITS)]
ports += [("opin", f"TN{k}") for k in range(UNITS)]
ports += [("opin", name) for name in ["HP", "HN", "BP0", "BP1", "BN0", "BN1", "SP", "SN"]]
for index, (kind, name) in enumerate(ports):
    lines.append(f"C {{{kind}.sym}} -600 {-400 + 20 * index} 0 0 {{name=p{index + 1} lab={name}}}")

# STEERING PAIR DRIVERS
text(0, -300, "Cross-coupled NANDs: each output falls only after the other has risen, "
              "so every D/DB pair crosses high (make-before-break).")
text(0, -270, "Widths scale with the switch gate plus wire load, 0.5 um per 12 fF, to hold the skew between bits.")
for k in range(8):
    x = 700 * k
    c, cn, d, db = f"C{k}", f"CN{k}", f"D{k}", f"DB{k}"
    width = 0.5 * NAND_UNITS[k]
    load = GATE_FF[k] + WIRE_FF[k]

    mos("pmos", f"MPI{k}", x, 0, 1.0 * INV_UNITS[k], cn, c, "VDDA")
    mos("nmos", f"MNI{k}", x, 150, 0.5 * INV_UNITS[k], cn, c, "VSSA")
    text(x - 60, 220, "input inverter, fan-out 4 or less")

    mos("pmos", f"MPD{k}", x + 200, 0, width, d, cn, "VDDA")
    mos("pmos", f"MPF{k}", x + 350, 0, width, d, db, "VDDA")
    mos("nmos", f"MNF{k}", x + 200, 150, width, d, db, f"XD{k}")
    mos("nmos", f"MND{k}", x + 200, 300, width, f"XD{k}", cn, "VSSA")
    text(x + 240, 370, f"{load:g} fF load: {width:g} um")

    mos("pmos", f"MPB{k}", x + 200, 500, width, db, c, "VDDA")
    mos("pmos", f"MPG{k}", x + 350, 500, width, db, d, "VDDA")
    mos("nmos", f"MNG{k}", x + 200, 650, width, db, d, f"XB{k}")
    mos("nmos", f"MNB{k}", x + 200, 800, width, f"XB{k}", c, "VSSA")
    text(x + 240, 870, "feedback input on top of the stack")

    cpara(f"CWD{k}", x + 550, 150, WIRE_FF[k], d)
    cpara(f"CWB{k}", x + 550, 650, WIRE_FF[k], db)
    text(x + 570, 200, "wire to the array, 10 fF plus 0.5 fF per unit")

# SWITCH DRIVERS
text(0, 1030, "Complementary drive for the trim, BETA and steering switches, about 20 fF each.")
for j, (source, positive, negative) in enumerate(PAIRS):
    x = 400 * j
    mos("pmos", f"MPN{j}", x, 1150, 2.0, negative, source, "VDDA")
    mos("nmos", f"MNN{j}", x, 1300, 1.0, negative, source, "VSSA")
    mos("pmos", f"MPP{j}", x + 200, 1150, 2.0, positive, negative, "VDDA")
    mos("nmos", f"MNP{j}", x + 200, 1300, 1.0, positive, negative, "VSSA")
text(0, 1400, "2 um / 1 um: edges near 0.1 ns into 20 fF")

with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "drivers.sch"), "w") as handle:
    handle.write("\n".join(lines) + "\n")
