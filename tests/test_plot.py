import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import plot  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_measure import envelope, step, write_columns, write_wrdata  # noqa: E402


def is_png(path):
    return path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and path.stat().st_size > 10000


def test_wakeup_plot(tmp_path):
    time = np.linspace(0, 3.1e-6, 3101)
    write_columns(tmp_path / "wakeup.txt", ["time", "pd", "ready"] + [f"env{k}" for k in range(1, 9)],
                  [time, 1 - step(time, 0.1e-6), step(time, 1.8e-6)] + [envelope(time, 1e-6, 150e-9, 0.01 * k) for k in range(1, 9)])
    plot.main(["plot.py", "wakeup", str(tmp_path / "wakeup.txt"), str(tmp_path / "wakeup.png")])
    assert is_png(tmp_path / "wakeup.png")


def test_tuning_plot(tmp_path):
    freq = np.logspace(6, 9, 301)
    columns = {"frequency": freq}
    for k in range(1, 9):
        s = 1j * freq / (100e6 / 1.346 ** (k - 1))
        columns[f"tap{k}"] = 1 / (s * s + s / 1.4 + 1)
    write_wrdata(tmp_path / "tuning.txt", columns)
    plot.main(["plot.py", "tuning", str(tmp_path / "tuning.txt"), str(tmp_path / "tuning.png")])
    assert is_png(tmp_path / "tuning.png")


def test_plot_of_missing_data_fails(tmp_path):
    with pytest.raises(MeasureError):
        plot.main(["plot.py", "wakeup", str(tmp_path / "none.txt"), str(tmp_path / "none.png")])
    assert not (tmp_path / "none.png").exists()
