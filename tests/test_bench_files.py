import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import dnl_post  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# DNL BENCH FILE

def sweep_text(currents, vin=None, substeps=8):
    """A wrdata file of the dnl bench: the ramped code sweep with the output current and VIN below VDDA."""
    rows = []
    for index in range(255 * substeps + 1):
        code = index / substeps
        below = int(np.floor(code))
        fraction = code - below
        upper = min(below + 1, 255)
        current = currents[below] * (1 - fraction) + currents[upper] * fraction
        rest = 0.21 if vin is None else vin[below]
        rows.append(f"{code:.6e} {current:.8e} {code:.6e} {rest:.6e}")
    return "\n".join(rows) + "\n"


def test_dnl_codes_known_answer(tmp_path):
    ideal = np.arange(256) * 0.5e-6
    currents, vin = dnl_post.read_codes(write(tmp_path, "d.txt", sweep_text(ideal)))
    assert currents == pytest.approx(ideal, abs=1e-12)
    assert vin == pytest.approx(np.full(256, 0.21))
    assert measure.dnl(currents) == pytest.approx(0.0, abs=1e-9)
    assert dnl_post.low_code_figures(currents)[0] == pytest.approx(1.0, abs=1e-9)


def test_dnl_low_codes_reversed_step(tmp_path):
    currents = np.arange(256) * 0.5e-6
    currents[:4] += 3e-6
    currents = dnl_post.read_codes(write(tmp_path, "d.txt", sweep_text(currents)))[0]
    min_step, code, dnl_low = dnl_post.low_code_figures(currents)
    lsb = (127.5e-6 - 3e-6) / 255
    assert code == 4
    assert min_step == pytest.approx(-2.5e-6 / lsb, rel=1e-6)
    assert dnl_low == pytest.approx(1 + 2.5e-6 / lsb, rel=1e-6)


def short_step(currents, code, lsb_fraction):
    """Shorten the step into code by a fraction of an LSB and lengthen the next one as much."""
    currents = currents.copy()
    currents[code:] -= lsb_fraction * 0.5e-6
    currents[code + 1:] += lsb_fraction * 0.5e-6
    return currents


def test_dnl_low_codes_worst_in_both_orders():
    ideal = np.arange(256) * 0.5e-6
    early_worse = short_step(short_step(ideal, 3, 0.8), 20, 0.6)
    late_worse = short_step(short_step(ideal, 3, 0.6), 20, 0.8)
    assert dnl_post.low_code_figures(early_worse) == (pytest.approx(0.2), 3, pytest.approx(0.8))
    assert dnl_post.low_code_figures(late_worse) == (pytest.approx(0.2), 20, pytest.approx(0.8))


def test_dnl_codes_missing_or_garbled_fails(tmp_path):
    text = sweep_text(np.arange(256) * 0.5e-6)
    lines = text.splitlines()
    with pytest.raises(measure.MeasureError):
        dnl_post.read_codes(write(tmp_path, "short.txt", "\n".join(lines[:-8]) + "\n"))
    with pytest.raises(measure.MeasureError):
        dnl_post.read_codes(write(tmp_path, "garbled.txt", text.replace(lines[5].split()[1], "x", 1)))
    with pytest.raises(measure.MeasureError):
        dnl_post.read_codes(write(tmp_path, "columns.txt", "\n".join(" ".join(line.split()[:2]) for line in lines)))
    with pytest.raises(measure.MeasureError):
        dnl_post.read_codes(tmp_path / "missing.txt")


# TRIM BENCH FILES

def test_trim_search_line(tmp_path):
    assert trim.read_search(write(tmp_path, "s.txt", "search 5.35e-6 1.276e-4 17\n")) == (5.35e-6, 1.276e-4, 17)


def test_trim_search_garbled_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        trim.read_search(write(tmp_path, "s.txt", "search 5.35e-6 1.276e-4\n"))
    with pytest.raises(measure.MeasureError):
        trim.read_search(tmp_path / "missing.txt")


def test_trim_sweep_in_any_order(tmp_path):
    lines = [f"code {code} {120e-6 + code * 0.5e-6}" for code in range(32)]
    currents = trim.read_sweep(write(tmp_path, "w.txt", "\n".join(reversed(lines))))
    assert currents[0] == pytest.approx(120e-6)
    assert measure.best_code(currents, 127.5e-6) == 15


def test_trim_sweep_missing_code_fails(tmp_path):
    lines = [f"code {code} 1e-4" for code in range(31)]
    with pytest.raises(measure.MeasureError):
        trim.read_sweep(write(tmp_path, "w.txt", "\n".join(lines)))
