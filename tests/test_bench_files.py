import os
import sys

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

BITS = "offset 1e-10\n" + "".join(f"bit{k} {125e-9 * 2 ** k + 1e-10}\n" for k in range(8))


def test_dnl_bits_known_answer(tmp_path):
    offset, bits = dnl_post.read_bits(write(tmp_path, "b.txt", BITS))
    assert offset == pytest.approx(1e-10)
    assert bits[7] == pytest.approx(16e-6)
    assert measure.dnl(measure.code_currents(bits, offset)) == pytest.approx(0.0, abs=1e-6)


def test_dnl_bits_missing_group_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        dnl_post.read_bits(write(tmp_path, "b.txt", "\n".join(BITS.splitlines()[:-1])))


def test_dnl_bits_dead_group_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        dnl_post.read_bits(write(tmp_path, "b.txt", BITS.replace(f"bit3 {125e-9 * 8 + 1e-10}", "bit3 1e-10")))


def test_dnl_bits_garbled_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        dnl_post.read_bits(write(tmp_path, "b.txt", BITS.replace("bit2", "bit2 x")))
    with pytest.raises(measure.MeasureError):
        dnl_post.read_bits(tmp_path / "missing.txt")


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
