import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import measure  # noqa: E402
import step_post  # noqa: E402

LSB = 0.5e-6
VDD = 1.2
# code, start of its hold
HOLDS = [(0, 0.0), (1, 3e-6), (255, 5e-6), (1, 7e-6)]


def bench(tau_rise=20e-9, tau_fall=20e-9, load_tau=2e-9, release=(30e-9, 40e-9), handover=(2e-6, 1e-6),
          tau_m20=10e-9):
    """A step run: each edge a first-order output, I(M20) reaching its final value from a handover error
    with tau_m20 after VIN re-enters the window, and the load voltage a further pole behind."""
    t = np.arange(0, 9e-6 + 0.05e-9, 0.1e-9)
    iout = np.zeros_like(t)
    im20 = np.zeros_like(t)
    vin = np.full_like(t, VDD - 0.21)
    level = 0.0
    for index, (code, start) in enumerate(HOLDS):
        target = code * LSB
        tau = tau_rise if target > level else tau_fall
        after = t >= start
        iout[after] = target + (level - target) * np.exp(-(t[after] - start) / tau)
        im20[after] = target / 4
        if index >= 2:
            edge = index - 2
            out_until = start + release[edge]
            outside = after & (t < out_until)
            vin[outside] = VDD - 0.21 + (0.1 if target < level else -0.1)
            tail = t >= out_until
            im20[tail] = target / 4 + handover[edge] * np.exp(-(t[tail] - out_until) / tau_m20)
            im20[outside] = target / 4 + handover[edge]
        level = target
    # load pole: 1 kOhm and 2 pF, integrated explicitly
    vout = np.empty_like(t)
    vout[0] = 0.55
    dt = t[1] - t[0]
    for k in range(1, t.size):
        vout[k] = vout[k - 1] + dt / load_tau * (0.55 + iout[k] * 1e3 - vout[k - 1])
    return {"t": t, "iout": iout, "vout": vout, "vin": vin, "x": vin.copy(), "pg": np.zeros_like(t),
            "im20": im20, "vh": np.full_like(t, VDD - 0.16), "vl": np.full_like(t, VDD - 0.26)}


def test_settle_is_the_later_of_current_and_load_voltage():
    result = step_post.figures_of(bench(tau_rise=20e-9, load_tau=10e-9))
    # the current alone enters 0.25 uA of 127.5 uA at 20 ns x ln(508) = 125 ns; the load voltage later
    assert result["iout_rise_ns"] == pytest.approx(124.6, abs=1.0)
    assert result["vout_rise_ns"] > result["iout_rise_ns"] + 5
    assert result["settle_rise_ns"] == result["vout_rise_ns"]


def test_settle_catches_factor_two():
    result = step_post.figures_of(bench(tau_rise=40e-9, tau_fall=10e-9, load_tau=0.5e-9))
    assert result["iout_rise_ns"] == pytest.approx(249.3, abs=1.5)


def test_settle_worst_edge_in_both_orders():
    slow_rise = step_post.figures_of(bench(tau_rise=40e-9, tau_fall=10e-9))
    slow_fall = step_post.figures_of(bench(tau_rise=10e-9, tau_fall=40e-9))
    assert slow_rise["settle_ns"] == slow_rise["settle_rise_ns"] > slow_rise["settle_fall_ns"]
    assert slow_fall["settle_ns"] == slow_fall["settle_fall_ns"] > slow_fall["settle_rise_ns"]


def test_handover_and_linear_tail_known_answer():
    result = step_post.figures_of(bench(release=(30e-9, 50e-9), handover=(2e-6, -1e-6), tau_m20=12e-9))
    assert result["release_rise_ns"] == pytest.approx(30, abs=0.5)
    assert result["release_fall_ns"] == pytest.approx(50, abs=0.5)
    assert result["handover_rise_ua"] == pytest.approx(2.0, abs=0.05)
    assert result["handover_fall_ua"] == pytest.approx(-1.0, abs=0.05)
    assert result["tau_lin_rise_ns"] == pytest.approx(12, rel=0.05)
    assert result["vin_min_rise_v"] == pytest.approx(VDD - 0.31, abs=1e-6)


def test_handover_inside_the_band_has_no_tail():
    result = step_post.figures_of(bench(handover=(0.01e-6, 0.01e-6)))
    assert result["tau_lin_rise_ns"] == 0


def test_vin_left_outside_is_printed_not_passed():
    data = bench()
    late = data["t"] >= 6e-6
    data["vin"][late & (data["t"] < 7e-6)] = VDD - 0.3
    result = step_post.figures_of(data)
    assert result["vin_outside_rise"] == 1
    assert "handover_rise_ua" not in result


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("0 1 2\n3 4 5\n")
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(str(path), step_post.COLUMNS)
