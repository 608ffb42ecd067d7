"""Type out label-style xschem schematics from a device list."""
import os

NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
PMOS = "sg13g2_pr/sg13_lv_pmos.sym"
CMIM = "sg13g2_pr/cap_cmim.sym"
CPARA = "sg13g2_pr/cap_cpara.sym"
RHIGH = "sg13g2_pr/rhigh.sym"
RPPD = "sg13g2_pr/rppd.sym"

PINS = {
    NMOS: {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    PMOS: {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    CMIM: {"P": (0, -30), "M": (0, 30)},
    CPARA: {"P": (0, -30), "M": (0, 30)},
    RHIGH: {"P": (0, -30), "M": (0, 30)},
    RPPD: {"P": (0, -30), "M": (0, 30)},
}


def mos(kind, name, d, g, s, b, w, l, ng=1, m=1, note=""):
    model = "sg13_lv_nmos" if kind == NMOS else "sg13_lv_pmos"
    attrs = f"name={name} l={l} w={w} ng={ng} m={m} model={model} spiceprefix=X"
    return (kind, attrs, {"D": d, "G": g, "S": s, "B": b}, note)


def nmos(*args, **kw):
    return mos(NMOS, *args, **kw)


def pmos(*args, **kw):
    return mos(PMOS, *args, **kw)


def cmim(name, p, m, w, l, note=""):
    return (CMIM, f"name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X", {"P": p, "M": m}, note)


def cpara(name, p, m, c, note=""):
    return (CPARA, f"name={name} model=cparasitic C={c} spiceprefix=X", {"P": p, "M": m}, note)


def rhigh(name, p, m, w, l, body, note=""):
    return (RHIGH, f"name={name} w={w} l={l} model=rhigh body={body} spiceprefix=X b=0 m=1", {"P": p, "M": m}, note)


def rppd(name, p, m, w, l, body, note=""):
    return (RPPD, f"name={name} w={w} l={l} model=rppd body={body} spiceprefix=X b=0 m=1", {"P": p, "M": m}, note)


def heading(text):
    """A section title that takes a place of its own on the grid."""
    return (None, "", {}, text)


def write(script, ports, devices, columns=6, notes=(), pitch=(800, 260)):
    """Write the schematic beside the cell's script, named after it (CELL_sch.py gives CELL.sch)."""
    folder, name = os.path.split(os.path.abspath(script))
    path = os.path.join(folder, name.replace("_sch.py", ".sch"))
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           f"T {{Typed out by xschem/{name}; edit that script, not this file}} -300 -200 0 0 0.2 0.2 {{}}"]
    label = 0
    for i, (name, kind) in enumerate(ports):
        sym = {"io": "iopin.sym", "in": "ipin.sym", "out": "opin.sym"}[kind]
        out.append(f"C {{{sym}}} -300 {i * 20} 0 0 {{name=p{i + 1} lab={name}}}")
    for i, (sym, attrs, nets, note) in enumerate(devices):
        x = (i % columns) * pitch[0]
        y = (i // columns) * pitch[1]
        if sym is None:
            out.append(f"T {{{note}}} {x} {y} 0 0 0.3 0.3 {{}}")
            continue
        out.append(f"C {{{sym}}} {x} {y} 0 0 {{{attrs}}}")
        for pin, (dx, dy) in PINS[sym].items():
            label += 1
            flip = 0 if pin == "G" else 1
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={nets[pin]}}}")
        if note:
            out.append(f"T {{{note}}} {x + 40} {y + 40} 0 0 0.2 0.2 {{}}")
    for j, text in enumerate(notes):
        out.append(f"T {{{text}}} -300 {-120 - 30 * j} 0 0 0.3 0.3 {{}}")
    open(path, "w").write("\n".join(out) + "\n")
