"""Worst DNL of all 256 codes from the group currents of the dnl bench."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402


def read_bits(path):
    values = {}
    try:
        with open(path) as handle:
            for line in handle:
                name, value = line.split()
                values[name] = float(value)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"{path}: {error}")
    names = ["offset"] + [f"bit{k}" for k in range(8)]
    if sorted(values) != sorted(names):
        raise measure.MeasureError(f"{path}: expected {' '.join(names)}")
    bits = [values[f"bit{k}"] - values["offset"] for k in range(8)]
    if min(bits) <= 0:
        raise measure.MeasureError(f"{path}: a group carries no current")
    return values["offset"], bits


def main():
    offset, bits = read_bits(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "dnl_bits.txt"))
    currents = measure.code_currents(bits, offset)
    print(f"dnl_lsb = {measure.dnl(currents):.4g}")
    print(f"unit_na = {bits[0] * 1e9:.4g}")
    print(f"array_fs_ua = {(currents[-1] - currents[0]) * 1e6:.4g}")


if __name__ == "__main__":
    measure.run(main, "dnl_post")
