"""Datasheet plots from a bench's wrdata output: python3 tools/plot.py {tuning|wakeup} DATA PNG."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def tuning(data, axes):
    freq = measure.column(data, "frequency")
    for k in range(1, measure.TAPS + 1):
        axes.semilogx(freq / 1e6, 20 * np.log10(np.abs(measure.column(data, f"tap{k}"))), label=f"tap {k}")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("tap gain (dB)")
    axes.set_ylim(-40, 20)
    axes.set_title("Tap responses, schematic, tt")


def wakeup(data, axes):
    time = measure.column(data, "time")
    for k in range(1, measure.TAPS + 1):
        axes.plot(time * 1e6, measure.column(data, f"env{k}") * 1e3, label=f"tap {k}")
    axes.plot(time * 1e6, measure.column(data, "ready") * 10, "k--", label="READY (x10 mV/V)")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("envelope ENVP - ENVN (mV)")
    axes.set_title("Wake-up on a 12.5 MHz tone, schematic, tt")


def main(argv):
    if len(argv) != 4 or argv[1] not in ("tuning", "wakeup"):
        sys.exit(__doc__)
    data = measure.read_wrdata(argv[2])
    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=100)
    globals()[argv[1]](data, axes)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    Path(argv[3]).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(argv[3])


if __name__ == "__main__":
    main(sys.argv)
