"""Trim search on the whole DAC, then the full-scale current at all 32 trim codes."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TARGET = 127.5e-6
SETTLE_WAIT = 31
UNITS = 31
LEVELS = ["spice/core.spice", "spice/dac_analog.spice", "spice/dac_logic.spice", "spice/dac_top.spice"]

# With the unit trim fingers the search at ss_cold stopped 0.83 us into the supply ramp with too
# small a time step. 1 TOhm from every node to ground lets it through and draws about 1 pA a node.
SEARCH = """
.option rshunt=1e12
vsupa vsa 0 pwl(0 0 0.1u 0 1.1u {vdd})
rsupa vsa vdda 10
vsupd vsd 0 pwl(0 0 0.1u 0 1.1u {vddd})
rsupd vsd vddd 10
ibias 0 ibias_pin pwl(0 0 0.1u 0 1.1u 1u)
rbias ibias_pin 0 50meg
biref iref_pin 0 i = 127.5u * min(1, max(0, (time - 0.1u)/1u)) / (1 + exp((v(ready) - {vddd/2})/0.02))
riref iref_pin 0 10meg
vclk clks 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 1.6u 0 1.601u {vddd})
rrst rsts rst_n 50
vcode codes 0 {vddd}
rcode codes code 50
vmeas out_pin out 0
vout out 0 0.55
xdut vdda 0 vddd 0 ibias_pin iref_pin out_pin clk rst_n
+ code code code code code code code code ready trim0 trim1 trim2 trim3 trim4 dac_top
.control
save i(vmeas) v(vddd) v(ready) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
tran 2n 7.8u
meas tran t_ready when v(ready)=0.6 rise=1
meas tran ifs avg i(vmeas) from=7.3u to=7.8u
let vh = v(vddd)[length(v(vddd))-1]/2
let found = (v(trim0)[length(v(trim0))-1] gt vh) + 2*(v(trim1)[length(v(trim1))-1] gt vh) + 4*(v(trim2)[length(v(trim2))-1] gt vh) + 8*(v(trim3)[length(v(trim3))-1] gt vh) + 16*(v(trim4)[length(v(trim4))-1] gt vh)
echo "search $&t_ready $&ifs $&found" > search.txt
.endc
"""

# Full scale at each trim code, from one operating point per code with the same mismatch draw as the search.
SWEEP = """
vsupa vdda 0 {vdd}
ibias 0 ibias_pin 1u
rbias ibias_pin 0 50meg
riref iref_pin 0 1meg
vmeas out_pin out 0
vout out 0 0.55
vhigh high 0 {vdd}
vlow low 0 0
{unit_sources}xdut vdda 0 ibias_pin iref_pin out_pin high high high high high high high high
{unit_nets}
+ high low low low low high low cmp dac_analog
.control
op
let vsup = v(vdda)
set vsupply = "$&vsup"
"""


def sweep_deck():
    sources = "".join(f"vu{unit} u{unit} 0 0\n" for unit in range(UNITS))
    nets = "+ " + " ".join(f"u{unit}" for unit in range(UNITS))
    lines = [SWEEP.replace("{unit_sources}", sources).replace("{unit_nets}", nets)]
    for code in range(32):
        for unit in range(UNITS):
            level = "$vsupply" if unit < code else "0"
            lines.append(f"alter vu{unit} dc = {level}")
        lines.append("op")
        lines.append("let ifs = i(vmeas)")
        lines.append(f'echo "code {code} $&ifs" >> sweep.txt')
    lines.append(".endc")
    return "\n".join(lines)


def run_deck(folder, name, body):
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    levels = f'.param dac_ctrl_vvp="{ROOT / "build/rtl/dac_ctrl.vvp"}"\n'
    levels += "".join(f".include {ROOT / level}\n" for level in LEVELS)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* trim {name}\n{header}{netlist}{levels}{body}\n.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT, timeout=3600)
    text = log.read_text()
    if done.returncode != 0 or re.search(r"^\s*(Error|Fatal)\b|Timestep too small|failed!", text, re.M | re.I):
        raise measure.MeasureError(f"ngspice failed in {deck.name}, see {log}")


def read_search(path):
    try:
        words = Path(path).read_text().split()
        if len(words) != 4 or words[0] != "search":
            raise ValueError("garbled line")
        t_ready, current, found = float(words[1]), float(words[2]), int(float(words[3]))
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"{path}: {error}")
    return t_ready, current, found


def read_sweep(path):
    currents = {}
    try:
        for line in Path(path).read_text().splitlines():
            word, code, value = line.split()
            if word != "code":
                raise ValueError("garbled line")
            currents[int(code)] = float(value)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"{path}: {error}")
    if sorted(currents) != list(range(32)):
        raise measure.MeasureError(f"{path}: expected trim codes 0 to 31")
    return [currents[code] for code in range(32)]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    run_deck(folder, "search", SEARCH)
    t_ready, current, found = read_search(folder / "search.txt")
    (folder / "sweep.txt").unlink(missing_ok=True)
    run_deck(folder, "sweep", sweep_deck())
    currents = read_sweep(folder / "sweep.txt")
    figures = measure.trim_figures(currents, found, TARGET)
    print(f"gain_error_pct = {abs(current / TARGET - 1) * 100:.4g}")
    # READY rises just after a clock edge; the first edge after the release is at 1.65 us, and the
    # search starts after the logic's settling wait of 31 cycles beyond its start cycle
    print(f"cycles = {math.floor((t_ready - 1.65e-6) / 100e-9 + 1.5) - SETTLE_WAIT}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"trim_found = {found}")


if __name__ == "__main__":
    measure.run(main, "trim")
