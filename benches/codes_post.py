import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402

LSB = 0.5e-6
BAND = 0.25e-6
STOP_MARGIN = 2e-9
STEPS = {"up": (4e-6, 5.5e-6), "down": (5.5e-6, 7e-6)}
HOLDS = {"code1": (5.5e-6, 7e-6), "code2": (4e-6, 5.5e-6), "code7": (7e-6, 9e-6), "code63": (9e-6, 11e-6)}


def second_half(t, start, stop):
    """Samples in the second half of a hold, short of the next edge."""
    half = (t >= (start + stop) / 2) & (t <= stop - STOP_MARGIN)
    if half.sum() < 2:
        raise measure.MeasureError(f"hold {start}..{stop} without samples")
    return half


def hold_ripple(t, y, start, stop):
    """Peak-to-peak excursion over the second half of a hold."""
    window = second_half(t, start, stop)
    return float(y[window].max() - y[window].min())


def hold_mean(t, y, start, stop):
    window = second_half(t, start, stop)
    return float(y[window].mean())


def figures(data):
    t, iout = data["t"], data["iout"]
    result = {}

    # SETTLING
    for name, (start, stop) in STEPS.items():
        result[f"settle_{name}_ns"] = measure.settle_time(t, iout, start, stop - STOP_MARGIN, BAND) * 1e9
    result["settle_low_ns"] = measure.worst([result["settle_up_ns"], result["settle_down_ns"]])

    # HOLD RIPPLE
    for code in ("code7", "code63"):
        result[f"ripple_{code}_lsb"] = hold_ripple(t, iout, *HOLDS[code]) / LSB
    result["ripple_lsb"] = measure.worst([result["ripple_code7_lsb"], result["ripple_code63_lsb"]])

    # CURRENTS
    for code, (start, stop) in HOLDS.items():
        result[f"i_{code}_ua"] = hold_mean(t, iout, start, stop) * 1e6
    return result


def main():
    data = measure.load_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "codes.txt"), ["iout", "vin"])
    for name, value in figures(data).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    measure.run(main, "codes_post")
