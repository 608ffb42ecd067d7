"""Plot of the function bench: output current, READY, NB and PG from power-up."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def main(run_folder, png, run_name="a local run"):
    data = measure.load_wrdata(Path(run_folder) / "function.txt", ["iout", "ready", "nb", "pg", "vin", "sum"])
    t = data["t"] * 1e6
    figure, axes = plt.subplots(4, 1, figsize=(8, 7), sharex=True)
    axes[0].plot(t, data["iout"] * 1e6)
    axes[0].set_ylabel("I(OUT) (uA)")
    axes[1].plot(t, data["ready"])
    axes[1].set_ylabel("READY (V)")
    axes[2].plot(t, data["nb"], label="NB")
    axes[2].plot(t, data["sum"], label="SUM")
    axes[2].legend(loc="lower right")
    axes[2].set_ylabel("V")
    axes[3].plot(t, data["pg"], label="PG")
    axes[3].plot(t, data["vin"], label="VIN")
    axes[3].legend(loc="lower right")
    axes[3].set_ylabel("V")
    axes[3].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True)
    figure.suptitle(f"Function bench, typical corner, {run_name} (drawn by tools/plot_function.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:4])
