"""Loop rate, phase margin and handover error of the CCII in its active state, from the AC runs of the deck."""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402

SIDES = ["high", "low"]
# The handover is where the active loop's crossover falls below the rate of the linear tail that
# the settling budget books for the gate loop at code 1 (10 ns).
NEEDED_HZ = 1 / (2 * math.pi * 10e-9)


def loop_figures(freq, loop_gain):
    """Crossover, phase margin and the largest gain above the crossover of a loop gain T (feedback is -T).

    The margin is the project's phase margin referred to DC, where the active loop's gain must be
    real and positive: a loop whose phase passes -180 degrees above unity gain gives a negative
    margin, and a loop gain of the wrong sign is refused. A resonance above the crossover is
    reported by its peak gain, because the unwrapped phase of a sharp peak depends on the sampling.
    """
    margin, crossover = measure.phase_margin(freq, loop_gain)
    gain = np.asarray(loop_gain, dtype=complex)
    if gain[0].real <= 0:
        raise measure.MeasureError("loop_figures: loop gain not positive at the lowest frequency (feedback sign)")
    above = np.nonzero(np.abs(gain) <= 1.0)[0][0]
    return crossover, margin, float(np.abs(gain[above:]).max())


def handover(errors, crossovers):
    """Error below which the crossover stays under NEEDED_HZ, and whether it lies outside the errors run.

    Between two errors the crossing is interpolated in log-log. A loop fast enough at the smallest
    error gives that error (an upper bound); one too slow everywhere gives the largest (a lower bound).
    """
    pairs = sorted(zip(errors, crossovers))
    if not pairs or not all(e > 0 and f > 0 and math.isfinite(f) for e, f in pairs):
        raise measure.MeasureError("handover: no errors or a garbled crossover")
    if pairs[0][1] >= NEEDED_HZ:
        return pairs[0][0], True
    for (e1, f1), (e2, f2) in zip(pairs, pairs[1:]):
        if f2 >= NEEDED_HZ:
            fraction = math.log(NEEDED_HZ / f1) / math.log(f2 / f1)
            return math.exp(math.log(e1) + fraction * math.log(e2 / e1)), False
    return pairs[-1][0], True


def read_points(path):
    """The (side, index, error) lines that the deck wrote for the runs it made.

    A point where the deck found no DC point that meets its servo fails the run, because the worst
    margin and the handover are only defined over every error.
    """
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")[1:]
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}")
    points, missing = [], []
    for line in filter(None, (line.strip() for line in lines)):
        words = line.split()
        try:
            if len(words) != 4 or words[0] not in ("point", "nodc"):
                raise ValueError(line)
            point = (SIDES[int(words[1])], int(words[2]), float(words[3]))
        except (ValueError, IndexError):
            raise measure.MeasureError(f"{path}: garbled line '{line}'")
        (points if words[0] == "point" else missing).append(point)
    if missing:
        listed = ", ".join(f"{side} {error * 1e6:g} uA" for side, _, error in missing)
        raise measure.MeasureError(f"{path}: no DC point at {listed}")
    if not any(side == "high" for side, _, _ in points):
        raise measure.MeasureError(f"{path}: no run on the VIN-high half")
    return points


def figures_of(runs):
    """runs: {(side, error): (freq, loop gain, gm20)}."""
    result = {}
    for side in SIDES:
        errors = sorted(error for run_side, error in runs if run_side == side)
        if not errors:
            continue
        crossovers, margins = [], []
        for error in errors:
            freq, loop_gain, gm20 = runs[(side, error)]
            crossover, margin, peak = loop_figures(freq, loop_gain)
            label = f"{side}_{round(error * 1e9)}na"
            result[f"crossover_{label}_mhz"] = crossover / 1e6
            result[f"margin_{label}_deg"] = margin
            result[f"peak_{label}"] = peak
            result[f"gm20_{label}_us"] = gm20 * 1e6
            # beta/C(PG) seen by the loop: crossover rate over gm20
            result[f"beta_cpg_{label}_per_pf"] = 2 * math.pi * crossover / gm20 * 1e-12
            crossovers.append(crossover)
            margins.append(margin)
        result[f"margin_{side}_deg"] = -measure.worst([-m for m in margins])
        error_h, bounded = handover(errors, crossovers)
        result[f"handover_{side}_ua"] = error_h * 1e6
        result[f"handover_{side}_bounded"] = int(bounded)
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    runs = {}
    for side, index, error in read_points(os.path.join(folder, "points.txt")):
        data = measure.load_wrdata(os.path.join(folder, f"active_{SIDES.index(side)}_{index}.txt"), ["re", "im", "gm20"])
        runs[(side, error)] = (data["t"], data["re"] + 1j * data["im"], float(data["gm20"][0]))
    for name, value in figures_of(runs).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    measure.run(main, "ccii_active_post")
