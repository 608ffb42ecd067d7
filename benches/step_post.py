"""Settling, hold ripple and wake figures of the step bench, and the phases of each edge in I(M20)."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402

LSB = 0.5e-6
BAND = 0.5 * LSB
EDGES = {"wake": (3e-6, 5e-6), "rise": (5e-6, 7e-6), "fall": (7e-6, 9e-6)}
# A handover error inside this band needs no linear tail, so no time constant is fitted.
M20_BAND = BAND / 4
SUPPLY_UP = 1.1e-6


COLUMNS = ["iout", "vout", "vin", "x", "pg", "im20", "vh", "vl"]


def figures_of(data):
    t = data["t"]
    stop_margin = 2e-9
    figures = {}
    for edge, (start, stop) in EDGES.items():
        end = stop - stop_margin
        current_ns = measure.settle_time(t, data["iout"], start, end, BAND) * 1e9
        vout_ns = measure.settle_time(t, data["vout"], start, end, BAND * 1e3) * 1e9
        figures[f"settle_{edge}_ns"] = max(current_ns, vout_ns)
        figures[f"iout_{edge}_ns"] = current_ns
        figures[f"vout_{edge}_ns"] = vout_ns
        window = (t >= start) & (t <= end)
        if edge != "wake":
            figures[f"vin_min_{edge}_v"] = float(data["vin"][window].min())
        # VIN left outside the CCII window at the end of a hold has no handover; that is printed as such
        try:
            release = measure.window_entry(t, data["vin"], data["vl"], data["vh"], start, end)
        except measure.MeasureError:
            figures[f"vin_outside_{edge}"] = 1
            continue
        figures[f"x_vin_{edge}_mv"] = float(np.interp(release, t, data["x"] - data["vin"])) * 1e3
        if edge == "wake":
            continue
        final = float(np.interp(end, t, data["im20"]))
        handover = float(np.interp(release, t, data["im20"])) - final
        figures[f"im20_peak_{edge}_ua"] = measure.edge_peak(t, data["im20"], start, end, edge == "rise") * 1e6
        figures[f"handover_{edge}_ua"] = handover * 1e6
        figures[f"release_{edge}_ns"] = (release - start) * 1e9
        tau = 0.0 if abs(handover) <= M20_BAND else measure.decay_time_constant(t, data["im20"], release, end)
        figures[f"tau_lin_{edge}_ns"] = tau * 1e9
    figures["settle_ns"] = measure.worst([figures["settle_rise_ns"], figures["settle_fall_ns"]])
    # start-up of the self-biased core: VIN inside the CCII window for good after the supply ramp;
    # a core that never gets there has no figure, so its row is not met
    try:
        figures["startup_ns"] = (measure.window_entry(t, data["vin"], data["vl"], data["vh"], SUPPLY_UP, 3e-6)
                                 - SUPPLY_UP) * 1e9
    except measure.MeasureError:
        figures["vin_outside_startup"] = 1
    # The hold after the wake from code 0 is still settling and is reported apart (the wake is not bound).
    ripples = {}
    for name, (start, stop) in [("zero", (1.5e-6, 3e-6))] + list(EDGES.items()):
        ripples[name] = measure.hold_ripple(t, data["iout"], start, stop, stop_margin) / LSB
    figures["hold_ripple_lsb"] = measure.worst([ripples["zero"], ripples["rise"], ripples["fall"]])
    figures["wake_ripple_lsb"] = ripples["wake"]
    return figures


def main():
    data = measure.load_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "step.txt"), COLUMNS)
    for name, value in figures_of(data).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    measure.run(main, "step_post")
