"""Settling, hold ripple and wake figures of the step bench."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402

LSB = 0.5e-6
BAND = 0.5 * LSB
EDGES = {"wake": (3e-6, 5e-6), "rise": (5e-6, 7e-6), "fall": (7e-6, 9e-6)}


def main():
    data = measure.load_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "step.txt"),
                               ["iout", "vout", "vin", "x", "pg", "vh", "vl"])
    t = data["t"]
    stop_margin = 2e-9
    figures = {}
    for edge, (start, stop) in EDGES.items():
        figures[f"settle_{edge}_ns"] = measure.settle_time(t, data["iout"], start, stop - stop_margin, BAND) * 1e9
        vout_ns = measure.settle_time(t, data["vout"], start, stop - stop_margin, BAND * 1e3) * 1e9
        figures[f"vout_{edge}_ns"] = vout_ns
        release = measure.window_entry(t, data["vin"], data["vl"], data["vh"], start, stop - stop_margin)
        figures[f"x_vin_{edge}_mv"] = float(np.interp(release, t, data["x"] - data["vin"])) * 1e3
    figures["settle_ns"] = measure.worst([figures["settle_rise_ns"], figures["settle_fall_ns"]])
    # The hold after the wake from code 0 is still settling and is reported apart (the wake is not bound).
    ripples = {}
    for name, (start, stop) in [("zero", (1.5e-6, 3e-6))] + list(EDGES.items()):
        ripples[name] = measure.hold_ripple(t, data["iout"], start, stop, stop_margin) / LSB
    figures["hold_ripple_lsb"] = measure.worst([ripples["zero"], ripples["rise"], ripples["fall"]])
    figures["wake_ripple_lsb"] = ripples["wake"]
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    measure.run(main, "step_post")
