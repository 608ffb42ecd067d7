import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
POST = os.path.join(HERE, "..", "benches", "codes_post.py")
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import codes_post  # noqa: E402
import measure  # noqa: E402

LSB = 0.5e-6
EDGES = [(2.5e-6, 1), (4e-6, 2), (5.5e-6, 1), (7e-6, 7), (9e-6, 63)]


def sequence(delay_up=30e-9, delay_down=60e-9, tau=20e-9, stop=11e-6):
    """Output current of the bench sequence, each edge a dead time then a first-order step."""
    t = np.arange(0, stop + 0.25e-9, 0.5e-9)
    iout = np.zeros_like(t)
    level = 0.0
    for time, code in EDGES:
        target = code * LSB
        delay = delay_down if target < level else delay_up
        after = t >= time + delay
        iout[after] = target + (level - target) * np.exp(-(t[after] - time - delay) / tau)
        level = target
    return {"t": t, "iout": iout, "vin": np.full_like(t, 0.3)}


def add_sine(data, start, stop, amplitude, freq=20e6):
    window = (data["t"] >= start) & (data["t"] < stop)
    data["iout"][window] += amplitude * np.sin(2 * np.pi * freq * data["t"][window])


def write_wrdata(path, data):
    columns = [data["t"], data["iout"], data["t"], data["vin"]]
    np.savetxt(path, np.column_stack(columns))


# SETTLING

def test_settle_known_answer():
    # a 0.5 uA step enters the 0.25 uA band after tau ln 2
    result = codes_post.figures(sequence(delay_up=30e-9, delay_down=60e-9, tau=20e-9))
    assert result["settle_up_ns"] == pytest.approx(30 + 20 * np.log(2), abs=0.5)
    assert result["settle_down_ns"] == pytest.approx(60 + 20 * np.log(2), abs=0.5)


def test_settle_catches_factor_two():
    result = codes_post.figures(sequence(delay_up=0.0, delay_down=0.0, tau=40e-9))
    assert result["settle_up_ns"] == pytest.approx(40 * np.log(2), abs=0.5)


def test_settle_worst_both_orders():
    slow_down = codes_post.figures(sequence(delay_up=30e-9, delay_down=90e-9))
    slow_up = codes_post.figures(sequence(delay_up=90e-9, delay_down=30e-9))
    assert slow_down["settle_low_ns"] == pytest.approx(slow_down["settle_down_ns"])
    assert slow_up["settle_low_ns"] == pytest.approx(slow_up["settle_up_ns"])
    assert slow_up["settle_up_ns"] > slow_up["settle_down_ns"] + 50


def test_settle_late_glitch_counts():
    data = sequence()
    data["iout"][(data["t"] > 5.0e-6) & (data["t"] < 5.01e-6)] += 0.4e-6
    assert codes_post.figures(data)["settle_up_ns"] > 1000


def test_settle_limit_cycle_takes_whole_hold():
    data = sequence()
    add_sine(data, 5.5e-6, 7e-6, 0.5e-6)
    assert codes_post.figures(data)["settle_down_ns"] > 1400


# HOLD RIPPLE

def test_ripple_known_answer():
    data = sequence()
    add_sine(data, 7e-6, 9e-6, 0.5e-6)
    result = codes_post.figures(data)
    assert result["ripple_code7_lsb"] == pytest.approx(2.0, rel=0.01)
    assert result["ripple_code63_lsb"] == pytest.approx(0.0, abs=1e-3)


def test_ripple_first_half_ignored():
    data = sequence()
    add_sine(data, 7e-6, 7.9e-6, 2e-6)
    add_sine(data, 10.2e-6, 10.3e-6, 0.25e-6)
    result = codes_post.figures(data)
    assert result["ripple_code7_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert result["ripple_code63_lsb"] == pytest.approx(1.0, rel=0.01)


def test_ripple_worst_both_orders():
    data = sequence()
    add_sine(data, 7e-6, 9e-6, 0.5e-6)
    add_sine(data, 9e-6, 11e-6, 0.25e-6)
    assert codes_post.figures(data)["ripple_lsb"] == pytest.approx(2.0, rel=0.01)
    data = sequence()
    add_sine(data, 7e-6, 9e-6, 0.25e-6)
    add_sine(data, 9e-6, 11e-6, 0.5e-6)
    assert codes_post.figures(data)["ripple_lsb"] == pytest.approx(2.0, rel=0.01)


# CURRENTS

def test_code_currents_known_answer():
    result = codes_post.figures(sequence())
    assert result["i_code1_ua"] == pytest.approx(0.5, abs=1e-3)
    assert result["i_code2_ua"] == pytest.approx(1.0, abs=1e-3)
    assert result["i_code7_ua"] == pytest.approx(3.5, abs=1e-3)
    assert result["i_code63_ua"] == pytest.approx(31.5, abs=1e-3)


# BENCH OUTPUT FILE

def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, POST], env=environment, capture_output=True, text=True)


def test_post_prints_figures(tmp_path):
    write_wrdata(tmp_path / "codes.txt", sequence())
    result = run_post(tmp_path)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["i_code63_ua"]) == pytest.approx(31.5, abs=0.01)
    assert set(lines) >= {"settle_low_ns", "ripple_lsb", "i_code1_ua"}


def test_post_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_post_short_run_fails(tmp_path):
    write_wrdata(tmp_path / "codes.txt", sequence(stop=9.5e-6))
    assert run_post(tmp_path).returncode != 0


def test_post_garbled_file_fails(tmp_path):
    data = sequence()
    data["iout"][1000] = np.nan
    write_wrdata(tmp_path / "codes.txt", data)
    assert run_post(tmp_path).returncode != 0
    np.savetxt(tmp_path / "codes.txt", np.column_stack([data["t"], data["iout"]]))
    assert run_post(tmp_path).returncode != 0
