"""Plot of the step bench: output current and VIN around each code change."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

EDGES = [("code 0 to 1", 3e-6, 1.2e-6), ("code 1 to 255", 5e-6, 1.2e-6), ("code 255 to 1", 7e-6, 1.2e-6)]


def main(run_folder, png, run_name="a local run"):
    data = measure.load_wrdata(Path(run_folder) / "step.txt", ["iout", "vout", "vin", "x", "pg", "im20", "vh", "vl"])
    t = data["t"]
    figure, axes = plt.subplots(2, 3, figsize=(12, 5.5), sharex="col")
    for column, (title, start, span) in enumerate(EDGES):
        window = (t >= start - 50e-9) & (t <= start + span)
        time_ns = (t[window] - start) * 1e9
        axes[0, column].plot(time_ns, data["iout"][window] * 1e6, label="I(OUT)")
        axes[0, column].plot(time_ns, data["vout"][window] * 1e3 - 550, label="V(OUT)/1 kOhm")
        axes[0, column].set_title(title)
        axes[1, column].plot(time_ns, data["vin"][window], label="VIN")
        axes[1, column].plot(time_ns, data["x"][window], label="X")
        axes[1, column].plot(time_ns, data["vh"][window], "k:", label="window")
        axes[1, column].plot(time_ns, data["vl"][window], "k:")
        axes[1, column].set_xlabel("time after the code change (ns)")
        for axis in axes[:, column]:
            axis.grid(True)
    axes[0, 0].set_ylabel("uA")
    axes[1, 0].set_ylabel("V")
    axes[0, 0].legend(loc="upper right", fontsize=7)
    axes[1, 0].legend(loc="lower right", fontsize=7)
    axes[0, 1].set_ylim(115, 135)
    figure.suptitle(f"Step bench, typical corner, {run_name} (drawn by tools/plot_step.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=70)


if __name__ == "__main__":
    main(*sys.argv[1:4])
