import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import ccii_active_post as post  # noqa: E402
import measure  # noqa: E402

FREQ = np.logspace(3, 9, 241)


def active_loop(crossover, pole, leak=100e3):
    """A lossy integrator crossing over near crossover, with one further pole."""
    s = 2j * np.pi * FREQ
    gain = crossover / leak
    return gain / ((1 + s / (2 * np.pi * leak)) * (1 + s / (2 * np.pi * pole)))


# LOOP FIGURES

def test_loop_figures_known_answer():
    crossover, margin, _ = post.loop_figures(FREQ, active_loop(10e6, 20e6))
    # |T| = 1 where (f/10M)^2 (1 + (f/20M)^2) = 1, at 9.10 MHz
    assert crossover == pytest.approx(9.10e6, rel=0.02)
    expected = 180 - math.degrees(math.atan(9.10e6 / 100e3)) - math.degrees(math.atan(9.10e6 / 20e6))
    assert margin == pytest.approx(expected, abs=0.5)


def test_loop_figures_catch_factor_two_and_sign():
    slow, _, _ = post.loop_figures(FREQ, active_loop(5e6, 1e9))
    fast, _, _ = post.loop_figures(FREQ, active_loop(10e6, 1e9))
    assert fast / slow == pytest.approx(2.0, rel=0.03)
    # a loop probed with the wrong sign would read 180 degrees off, so it is refused
    with pytest.raises(measure.MeasureError):
        post.loop_figures(FREQ, -active_loop(10e6, 1e9))


def test_loop_figures_resonance_above_crossover():
    s = 2j * np.pi * FREQ
    resonance = 2 * np.pi * 30e6
    peak = resonance ** 2 / (s ** 2 + s * resonance / 20 + resonance ** 2)
    crossover, margin, gain_peak = post.loop_figures(FREQ, active_loop(5e6, 1e9) * peak)
    # the crossover near 5 MHz keeps most of its margin; the peak of Q = 20 at 30 MHz shows as 20 x 5/30
    assert crossover == pytest.approx(5e6, rel=0.05)
    assert margin == pytest.approx(post.loop_figures(FREQ, active_loop(5e6, 1e9))[1], abs=2)
    assert gain_peak == pytest.approx(20 * 5 / 30, rel=0.1)


def test_loop_figures_lag_past_180_above_unity_is_negative():
    s = 2j * np.pi * FREQ
    three_poles = active_loop(20e6, 1e9) / (1 + s / (2 * np.pi * 2e6)) ** 2
    _, margin, _ = post.loop_figures(FREQ, three_poles)
    assert margin < 0


def test_loop_figures_garbled_fails():
    with pytest.raises(measure.MeasureError):
        post.loop_figures(FREQ, 0.5 * active_loop(1e3, 1e9))
    with pytest.raises(measure.MeasureError):
        post.loop_figures(FREQ, np.full(FREQ.size, 10.0))
    with pytest.raises(measure.MeasureError):
        post.loop_figures(FREQ[:10], active_loop(10e6, 1e9))


# HANDOVER

def test_handover_known_answer():
    # crossover proportional to the error: 15.9 MHz at 2 uA
    errors = [0.25e-6, 1e-6, 4e-6, 16e-6]
    crossovers = [post.NEEDED_HZ * e / 2e-6 for e in errors]
    error, bounded = post.handover(errors, crossovers)
    assert error == pytest.approx(2e-6, rel=1e-6)
    assert not bounded


def test_handover_in_either_order():
    errors = [16e-6, 0.25e-6, 4e-6, 1e-6]
    crossovers = [post.NEEDED_HZ * e / 0.5e-6 for e in errors]
    assert post.handover(errors, crossovers)[0] == pytest.approx(0.5e-6, rel=1e-6)


def test_handover_outside_the_errors_is_a_bound():
    errors = [0.25e-6, 1e-6, 4e-6]
    assert post.handover(errors, [2 * post.NEEDED_HZ] * 3) == (0.25e-6, True)
    assert post.handover(errors, [post.NEEDED_HZ / 2] * 3) == (4e-6, True)


def test_handover_garbled_fails():
    with pytest.raises(measure.MeasureError):
        post.handover([], [])
    with pytest.raises(measure.MeasureError):
        post.handover([1e-6, 2e-6], [1e7, float("nan")])


# FIGURES

def runs_of(crossovers):
    return {key: (FREQ, active_loop(value, 200e6), 300e-6) for key, value in crossovers.items()}


def test_figures_worst_margin_per_side():
    runs = runs_of({("high", 1e-6): 5e6, ("high", 4e-6): 40e6, ("low", 1e-6): 40e6, ("low", 4e-6): 5e6})
    result = post.figures_of(runs)
    assert result["margin_high_deg"] == pytest.approx(result["margin_high_4000na_deg"])
    assert result["margin_low_deg"] == pytest.approx(result["margin_low_1000na_deg"])
    assert result["margin_high_deg"] < result["margin_high_1000na_deg"]
    assert result["crossover_high_1000na_mhz"] == pytest.approx(5.0, rel=0.03)


def test_figures_side_without_runs_is_left_out():
    result = post.figures_of(runs_of({("high", 1e-6): 5e6, ("high", 4e-6): 40e6}))
    assert "margin_low_deg" not in result
    assert result["handover_high_bounded"] == 0


# DECK FILES

def test_read_points(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("side index error\npoint 0 0 2.5E-07\npoint 1 2 4E-06\n")
    assert post.read_points(path) == [("high", 0, 2.5e-7), ("low", 2, 4e-6)]


def test_read_points_garbled_or_missing_fails(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("side index error\npoint 0 0\n")
    with pytest.raises(measure.MeasureError):
        post.read_points(path)
    path.write_text("side index error\npoint 1 0 2.5E-07\n")
    with pytest.raises(measure.MeasureError):
        post.read_points(path)
    with pytest.raises(measure.MeasureError):
        post.read_points(tmp_path / "missing.txt")


def test_read_points_without_a_dc_point_fails(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("side index error\npoint 0 0 2.5E-07\nnodc 1 1 1E-06\n")
    with pytest.raises(measure.MeasureError, match="low 1 uA"):
        post.read_points(path)
    path.write_text("side index error\nnodc 0 0 2.5E-07\npoint 1 1 1E-06\n")
    with pytest.raises(measure.MeasureError, match="high 0.25 uA"):
        post.read_points(path)
