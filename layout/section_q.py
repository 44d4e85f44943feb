#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def section_q(path):
    data = measure.read_wrdata(path)
    freq = measure.column(data, "frequency")
    response = measure.column(data, "tap3") / measure.column(data, "tap2")
    return measure.section_shape(freq, response)


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    try:
        pole, q, gain = section_q(folder / "section.txt")
    except MeasureError as error:
        sys.exit(f"section_q.py: {error}")
    print(f"pole_mhz = {pole / 1e6:.6g}")
    print(f"q = {q:.6g}")
    print(f"dc_db = {gain:.6g}")


if __name__ == "__main__":
    main(sys.argv)
