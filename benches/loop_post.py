"""Phase margin and crossover of a loop gain written by a deck (the cascode loop, the gate loop)."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "loop.txt")
    if "--double" in sys.argv[1:]:
        data = measure.load_wrdata(path, ["tv_re", "tv_im", "ti_re", "ti_im"])
        loop = measure.double_injection(data["tv_re"] + 1j * data["tv_im"], data["ti_re"] + 1j * data["ti_im"])
    else:
        data = measure.load_wrdata(path, ["re", "im"])
        loop = data["re"] + 1j * data["im"]
    # the gate loop integrates, so its margin is taken from the folded crossover phase
    margin, crossing = measure.phase_margin(data["t"], loop, wrapped="--integrating" in sys.argv[1:])
    print(f"pm_deg = {margin:.4g}")
    print(f"ugf_mhz = {crossing / 1e6:.4g}")
    print(f"a0_db = {20 * np.log10(abs(loop[0])):.4g}")
    # closed-loop time constant of a loop dominated by one integrator
    if "--integrating" in sys.argv[1:]:
        print(f"tau_ns = {1e9 / (2 * np.pi * crossing):.4g}")


if __name__ == "__main__":
    measure.run(main, "loop_post")
