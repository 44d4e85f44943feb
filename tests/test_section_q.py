import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import section_q  # noqa: E402
from measure import MeasureError  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "section_q.py"


def write_section(path, tap2, tap3, freq):
    lines = [" frequency tap2 tap2 tap3 tap3"]
    for f, a, b in zip(freq, tap2, tap3):
        lines.append(f" {f:.10e} {a.real:.10e} {a.imag:.10e} {b.real:.10e} {b.imag:.10e}")
    path.write_text("\n".join(lines) + "\n")


def biquad(freq, pole, q, gain=1.0):
    s = 1j * freq / pole
    return gain / (s * s + s / q + 1)


FREQ = np.logspace(5, 9, 161)


def test_known_section(tmp_path):
    # tap 2 carries its own shape, which the ratio must take out
    tap2 = biquad(FREQ, 74e6, 1.5, 0.98)
    tap3 = tap2 * biquad(FREQ, 55e6, 1.4, 10 ** (-0.15 / 20))
    write_section(tmp_path / "section.txt", tap2, tap3, FREQ)
    pole, q, gain = section_q.section_q(tmp_path / "section.txt")
    assert pole == pytest.approx(55e6, rel=5e-3)
    assert q == pytest.approx(1.4, rel=1e-2)
    assert gain == pytest.approx(-0.15, abs=1e-2)


def test_taps_in_the_wrong_order_fail(tmp_path):
    tap2 = biquad(FREQ, 74e6, 1.5)
    tap3 = tap2 * biquad(FREQ, 55e6, 1.4)
    write_section(tmp_path / "section.txt", tap3, tap2, FREQ)
    with pytest.raises(MeasureError):
        section_q.section_q(tmp_path / "section.txt")


def test_q_of_two_sections_differs(tmp_path):
    for q in (1.4, 2.8):
        write_section(tmp_path / "section.txt", np.ones_like(FREQ, dtype=complex), biquad(FREQ, 55e6, q), FREQ)
        assert section_q.section_q(tmp_path / "section.txt")[1] == pytest.approx(q, rel=2e-2)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "section.txt"
    path.write_text(" frequency tap2 tap2\n 1e5 1 0\n 1e6 1 0\n")
    with pytest.raises(MeasureError):
        section_q.section_q(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "section.txt"
    path.write_text(" frequency tap2 tap2 tap3 tap3\n 1e5 1 0 nan x\n")
    with pytest.raises(MeasureError):
        section_q.section_q(path)


def test_script_fails_without_data(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "q =" not in run.stdout


def test_script_prints_q(tmp_path):
    write_section(tmp_path / "section.txt", np.ones_like(FREQ, dtype=complex), biquad(FREQ, 55e6, 1.4), FREQ)
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert run.returncode == 0
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["q"]) == pytest.approx(1.4, rel=1e-2)
    assert float(figures["pole_mhz"]) == pytest.approx(55, rel=5e-3)
    assert not math.isnan(float(figures["dc_db"]))
