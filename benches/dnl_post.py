"""DNL and low-code steps from the output current at every code, read at OUT by the dnl bench."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402

LOW_CODES = 32
WINDOW_CENTRE = 0.21  # V below VDDA


def read_codes(path):
    """The integer points of the ramped code sweep: output current and VIN below VDDA at codes 0 to 255."""
    data = measure.load_wrdata(path, ["iout", "vin"])
    code = data["t"]
    integer = np.abs(code - np.round(code)) < 1e-3
    if not np.array_equal(np.round(code[integer]), np.arange(256)):
        raise measure.MeasureError(f"{path}: expected every code from 0 to 255 once, in order")
    return data["iout"][integer], data["vin"][integer]


def low_code_figures(currents):
    """Smallest step over codes 0 to 31 in end-point LSB, the code it ends at, and the worst |DNL| there."""
    low = measure.code_steps(currents)[:LOW_CODES - 1]
    return float(low.min()), int(np.argmin(low)) + 1, float(np.max(np.abs(low - 1.0)))


def main():
    currents, vin = read_codes(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "dnl_codes.txt"))
    min_step, min_code, dnl_low = low_code_figures(currents)
    print(f"dnl_lsb = {measure.dnl(currents):.4g}")
    print(f"min_step_low_lsb = {min_step:.4g}")
    print(f"min_step_low_code = {min_code}")
    print(f"dnl_low_lsb = {dnl_low:.4g}")
    print(f"code0_ua = {currents[0] * 1e6:.4g}")
    print(f"code1_ua = {currents[1] * 1e6:.4g}")
    print(f"fs_ua = {currents[-1] * 1e6:.4g}")
    print(f"vin_offset_max_mv = {np.max(np.abs(vin - WINDOW_CENTRE)) * 1e3:.4g}")


if __name__ == "__main__":
    measure.run(main, "dnl_post")
