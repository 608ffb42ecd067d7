import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402


# SETTLING

def first_order(tau, start=10e-9, stop=400e-9, final=1.0):
    t = np.linspace(0, stop, 40001)
    y = np.where(t < start, 0.0, final * (1 - np.exp(-(t - start) / tau)))
    return t, y


def test_settle_first_order_known_answer():
    t, y = first_order(tau=5e-9)
    # exp(-x) = 0.01 at x = 4.605
    assert measure.settle_time(t, y, 10e-9, 400e-9, 0.01) == pytest.approx(4.605 * 5e-9, rel=0.01)


def test_settle_catches_factor_two():
    t, y = first_order(tau=10e-9)
    assert measure.settle_time(t, y, 10e-9, 400e-9, 0.01) == pytest.approx(46.05e-9, rel=0.01)


def test_settle_falling_edge_sign():
    t, y = first_order(tau=5e-9, final=-1.0)
    assert measure.settle_time(t, y + 1.0, 10e-9, 400e-9, 0.01) == pytest.approx(23.0e-9, rel=0.01)


def test_settle_late_excursion_counts():
    t, y = first_order(tau=5e-9)
    y = y + np.where((t > 100e-9) & (t < 101e-9), 0.5, 0.0)
    assert measure.settle_time(t, y, 10e-9, 400e-9, 0.01) > 90e-9


def test_settle_never_settles_fails():
    t = np.linspace(0, 1e-6, 1001)
    y = np.sin(2 * np.pi * 1e7 * t)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, y, 0, t[-1] - 0.5e-9, 0.01)


def test_settle_window_outside_data_fails():
    t, y = first_order(tau=5e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, y, 10e-9, 1e-6, 0.01)


def test_worst_both_orders():
    assert measure.worst([12.0, 40.0]) == 40.0
    assert measure.worst([40.0, 12.0]) == 40.0


def test_worst_rejects_nan_and_empty():
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("nan")])
    with pytest.raises(measure.MeasureError):
        measure.worst([])


# LINEARITY

def binary_currents(bits):
    """Output current at every code of a binary DAC whose eight groups carry these currents."""
    weights = (np.arange(256)[:, None] >> np.arange(8)[None, :]) & 1
    return weights @ np.asarray(bits)


def test_dnl_ideal_is_zero():
    assert measure.dnl(np.arange(256) * 0.5e-6) == pytest.approx(0.0, abs=1e-9)


def test_dnl_midscale_error_known_answer():
    bits = 0.5e-6 * 2.0 ** np.arange(8)
    bits[7] *= 1.0 + 0.3 / 128
    # code 127 to 128 step is 1 + 0.3 LSB, less the slight change of the end-point LSB
    currents = binary_currents(bits)
    lsb = (currents[-1] - currents[0]) / 255
    expected = abs((currents[128] - currents[127]) / lsb - 1)
    assert measure.dnl(currents) == pytest.approx(expected, rel=1e-6)
    assert 0.25 < measure.dnl(currents) < 0.35


def test_dnl_worst_in_both_orders():
    low = 0.5e-6 * 2.0 ** np.arange(8)
    high = low.copy()
    low[6] *= 1 - 0.2 / 64
    high[7] *= 1 + 0.4 / 128
    a = measure.dnl(binary_currents(low))
    b = measure.dnl(binary_currents(high))
    assert b > a


def test_dnl_garbled_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.dnl(np.arange(100))
    with pytest.raises(measure.MeasureError):
        measure.dnl(-np.arange(256))


def test_code_steps_known_answer():
    currents = np.arange(256) * 0.5e-6
    currents[5:] += 0.25e-6
    steps = measure.code_steps(currents)
    # the end-point LSB grows by 0.25 uA over 255 steps
    lsb = (255 * 0.5e-6 + 0.25e-6) / 255
    assert steps[4] == pytest.approx(0.75e-6 / lsb, rel=1e-9)
    assert steps[3] == pytest.approx(0.5e-6 / lsb, rel=1e-9)
    assert steps.size == 255


def test_code_steps_reversed_step_is_negative():
    currents = np.arange(256) * 0.5e-6
    currents[4:] -= 2e-6
    assert measure.code_steps(currents)[3] == pytest.approx(-3.0, abs=0.05)


# STABILITY

def two_pole_loop(a0, p1, p2, freq):
    s = 2j * np.pi * freq
    return a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def test_phase_margin_two_pole_known_answer():
    freq = np.logspace(2, 10, 4001)
    loop = two_pole_loop(1000, 1e4, 1e7, freq)
    # unity crossing near 7.86 MHz, margin 180 - 90 - atan(0.786) = 51.8 degrees
    margin, crossing = measure.phase_margin(freq, loop)
    assert margin == pytest.approx(51.8, abs=0.5)
    assert crossing == pytest.approx(7.86e6, rel=0.02)


def test_phase_margin_sign_of_broken_loop():
    freq = np.logspace(2, 10, 4001)
    loop = two_pole_loop(1000, 1e4, 1e8, freq)
    margin_a, _ = measure.phase_margin(freq, loop)
    margin_b, _ = measure.phase_margin(freq, -loop)
    assert margin_a == pytest.approx(margin_b, abs=0.1)
    assert margin_a > 80


def test_phase_margin_wrapped_integrator_and_pole():
    freq = np.logspace(3, 10, 7001)
    s = 2j * np.pi * freq
    # crossover near 10 MHz with a pole at 20 MHz: 90 - atan(0.5 x 0.9) or so, checked against the formula
    gain = 2 * np.pi * 9e6 / (s * (1 + s / (2 * np.pi * 20e6)))
    margin, crossing = measure.phase_margin(freq, gain, wrapped=True)
    expected = 90 - math.degrees(math.atan(crossing / 20e6))
    assert margin == pytest.approx(expected, abs=0.3)
    assert 50 < margin < 70


def test_phase_margin_wrapped_two_integrators_and_zero():
    freq = np.logspace(3, 10, 7001)
    s = 2j * np.pi * freq
    zero = 2 * np.pi * 1e6
    gain = (2 * np.pi * 10e6) ** 2 * (1 + s / zero) / (s ** 2) / 10
    margin, crossing = measure.phase_margin(freq, gain, wrapped=True)
    assert margin == pytest.approx(math.degrees(math.atan(crossing / 1e6)), abs=0.3)
    # a sign error in the fold would give 180 minus this, or this plus 360
    assert 45 < margin < 90


def injection_ratios(gain, output_impedance, load_impedance):
    # a stage of open-circuit gain -gain and output impedance Zo driving a load Zl, broken at its output
    tv = gain + output_impedance / load_impedance
    ti = (1 + gain) * load_impedance / output_impedance
    return tv, ti


def test_double_injection_known_answer():
    freq = np.logspace(3, 9, 601)
    s = 2j * np.pi * freq
    gain = two_pole_loop(1000, 1e4, 1e8, freq)
    output_impedance = 1e5 * np.ones_like(s)
    load_impedance = 1 / (s * 1e-12)
    loop = measure.double_injection(*injection_ratios(gain, output_impedance, load_impedance))
    expected = gain * load_impedance / (load_impedance + output_impedance)
    assert np.allclose(loop, expected, rtol=1e-9)
    # the loaded loop loses margin against the voltage ratio alone, which misses the output pole
    tv, _ = injection_ratios(gain, output_impedance, load_impedance)
    loaded, _ = measure.phase_margin(freq, loop)
    unloaded, _ = measure.phase_margin(freq, tv)
    assert loaded < unloaded - 20


def test_double_injection_swapped_ratios_differ():
    freq = np.logspace(3, 9, 61)
    s = 2j * np.pi * freq
    tv, ti = injection_ratios(two_pole_loop(1000, 1e4, 1e8, freq), 1e5 * np.ones_like(s), 1 / (s * 1e-12))
    right = measure.double_injection(tv, ti)
    assert not np.allclose(measure.double_injection(1 / tv, 1 / ti), right, rtol=0.1)
    assert not np.allclose(measure.double_injection(-tv, -ti), right, rtol=0.1)


def test_double_injection_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.double_injection([1.0, 2.0], [1.0])
    with pytest.raises(measure.MeasureError):
        measure.double_injection([1.0, float("nan")], [1.0, 2.0])


def test_phase_margin_no_crossing_fails():
    freq = np.logspace(2, 6, 100)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, two_pole_loop(1000, 1e4, 1e8, freq))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, 0.5 * np.ones(100))


# TRIM

def test_best_code_known_answer():
    currents = 127.5e-6 * (0.94 + 0.004 * np.arange(32))
    assert measure.best_code(currents, 127.5e-6) == 15


def test_best_code_prefers_nearest_either_side():
    assert measure.best_code([1.0, 2.0, 2.9, 4.0], 3.0) == 2
    assert measure.best_code([4.0, 2.9, 2.0, 1.0], 3.0) == 1


def test_best_code_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.best_code([], 1.0)
    with pytest.raises(measure.MeasureError):
        measure.best_code([1.0, float("nan")], 1.0)


def test_load_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    data = measure.load_wrdata(path, ["a", "b"])
    assert data["b"][1] == 4.0
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(path, ["a"])
    path.write_text("0 1 0 x\n")
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(path, ["a", "b"])
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(tmp_path / "missing.txt", ["a", "b"])


# CCII RELEASE

def test_window_entry_known_answer():
    t = np.linspace(0, 100e-9, 1001)
    y = 1.0 - 0.2 * np.exp(-t / 10e-9)
    # enters above 0.9 where exp(-t/10n) = 0.5, at 6.93 ns
    entry = measure.window_entry(t, y, np.full_like(t, 0.9), np.full_like(t, 1.1), 0.0, 100e-9)
    assert entry == pytest.approx(6.93e-9, abs=0.2e-9)


def test_window_entry_from_above_and_below():
    t = np.linspace(0, 100e-9, 1001)
    low, high = np.full_like(t, 0.9), np.full_like(t, 1.1)
    above = measure.window_entry(t, 1.0 + 0.2 * np.exp(-t / 10e-9), low, high, 0.0, 100e-9)
    below = measure.window_entry(t, 1.0 - 0.2 * np.exp(-t / 20e-9), low, high, 0.0, 100e-9)
    assert above == pytest.approx(6.93e-9, abs=0.2e-9)
    assert below == pytest.approx(13.86e-9, abs=0.2e-9)


def test_window_entry_never_fails():
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.window_entry(t, np.full_like(t, 2.0), np.zeros_like(t), np.ones_like(t), 0.0, 100e-9)


def test_decay_time_constant_known_answer():
    t, y = first_order(12e-9)
    assert measure.decay_time_constant(t, y, 20e-9, 400e-9) == pytest.approx(12e-9, rel=0.02)


def test_decay_time_constant_catches_factor_two_and_falling_edge():
    t, y = first_order(24e-9, final=-2.0)
    assert measure.decay_time_constant(t, y, 20e-9, 400e-9) == pytest.approx(24e-9, rel=0.02)


def test_decay_time_constant_ignores_late_ripple():
    t, y = first_order(10e-9)
    y = y + np.where(t > 200e-9, 0.01 * np.sin(2 * np.pi * 5e7 * t), 0.0)
    assert measure.decay_time_constant(t, y, 10e-9, 400e-9) == pytest.approx(10e-9, rel=0.05)


def test_decay_time_constant_flat_or_missing_fails():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(measure.MeasureError):
        measure.decay_time_constant(t, np.ones_like(t), 0.0, 90e-9)
    with pytest.raises(measure.MeasureError):
        measure.decay_time_constant(t, np.ones_like(t), 150e-9, 200e-9)


def test_edge_peak_rising_and_falling():
    t = np.linspace(0, 100e-9, 101)
    y = np.sin(2 * np.pi * t / 100e-9)
    assert measure.edge_peak(t, y, 0.0, 100e-9, True) == pytest.approx(1.0, abs=1e-3)
    assert measure.edge_peak(t, y, 0.0, 100e-9, False) == pytest.approx(-1.0, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.edge_peak(t, y, 200e-9, 300e-9, True)


# HOLDS

def test_hold_ripple_known_answer():
    t = np.linspace(0, 2e-6, 2001)
    y = np.where(t >= 1e-6, 3e-6 + 1e-6 * np.sin(2 * np.pi * 1e7 * t), 9e-6)
    # only the second half counts, so the 9 uA of the first half is ignored
    assert measure.hold_ripple(t, y, 0.0, 2e-6, 2e-9) == pytest.approx(2e-6, rel=0.01)
    assert measure.hold_mean(t, y, 0.0, 2e-6, 2e-9) == pytest.approx(3e-6, rel=0.01)


def test_hold_without_samples_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.hold_ripple(t, t, 2e-6, 3e-6, 2e-9)


# TRIM FIGURES

def linear_trim(step=0.004):
    return 127.5e-6 * (1 + step * (np.arange(32) - 15))


def test_trim_figures_known_answer():
    figures = measure.trim_figures(linear_trim(), 17, 127.5e-6)
    assert figures["trim_best"] == 15
    assert figures["code_distance"] == 2
    assert figures["trim_low_pct"] == pytest.approx(-6.0)
    assert figures["trim_high_pct"] == pytest.approx(6.0)
    assert figures["trim_dnl_step"] == pytest.approx(0.0, abs=1e-9)
    assert figures["residual_found_pct"] == pytest.approx(0.8)
    assert figures["untrimmed_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_trim_figures_catches_a_double_step():
    currents = linear_trim()
    currents[16:] += 0.004 * 127.5e-6
    assert measure.trim_figures(currents, 15, 127.5e-6)["trim_dnl_step"] > 0.9


def test_trim_figures_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(linear_trim()[:31], 15, 127.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(linear_trim()[::-1], 15, 127.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(linear_trim(), 32, 127.5e-6)
