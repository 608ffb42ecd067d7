import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402

LSB = 0.5e-6
BAND = 0.25e-6
STOP_MARGIN = 2e-9
STEPS = {"up": (4e-6, 5.5e-6), "down": (5.5e-6, 7e-6)}
HOLDS = {"code1": (5.5e-6, 7e-6), "code2": (4e-6, 5.5e-6), "code7": (7e-6, 9e-6), "code63": (9e-6, 11e-6)}


def figures(data):
    t, iout = data["t"], data["iout"]
    result = {}

    # SETTLING
    for name, (start, stop) in STEPS.items():
        result[f"settle_{name}_ns"] = measure.settle_time(t, iout, start, stop - STOP_MARGIN, BAND) * 1e9
    result["settle_low_ns"] = measure.worst([result["settle_up_ns"], result["settle_down_ns"]])

    # HOLD RIPPLE
    for code in ("code7", "code63"):
        result[f"ripple_{code}_lsb"] = measure.hold_ripple(t, iout, *HOLDS[code], STOP_MARGIN) / LSB
    result["ripple_lsb"] = measure.worst([result["ripple_code7_lsb"], result["ripple_code63_lsb"]])

    # CURRENTS
    for code, (start, stop) in HOLDS.items():
        result[f"i_{code}_ua"] = measure.hold_mean(t, iout, start, stop, STOP_MARGIN) * 1e6
    return result


def main():
    data = measure.load_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "codes.txt"), ["iout", "vin"])
    for name, value in figures(data).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    measure.run(main, "codes_post")
