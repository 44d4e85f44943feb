import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def sections(path):
    found = {}
    for line in (ROOT / path).read_text().splitlines():
        match = re.match(r"^(xs\d) (.*)$", line)
        if match:
            found[match[1]] = re.sub(r"\bVSS\b", "0", match[2]).lower()
    return found


def test_partial_benches_size_their_sections_as_the_core():
    core = sections("cells/core.sp")
    assert len(core) == 8
    for bench, count in (("benches/dynrange.sp", 4), ("benches/detector.sp", 2)):
        partial = sections(bench)
        assert sorted(partial) == [f"xs{k}" for k in range(1, count + 1)]
        for name, line in partial.items():
            assert line == core[name], f"{bench} {name}"


def test_stability_deck_is_current():
    import subprocess
    import sys
    import tempfile
    text = (ROOT / "benches/stability.sp").read_text()
    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder) / "make_stability.py"
        copy.write_text((ROOT / "benches/make_stability.py").read_text())
        subprocess.run([sys.executable, str(copy)], check=True)
        assert (Path(folder) / "stability.sp").read_text() == text
