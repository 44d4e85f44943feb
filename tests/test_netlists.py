import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def logical_lines(path):
    lines = []
    for line in (ROOT / path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def sections(path):
    found = {}
    for line in logical_lines(path):
        match = re.match(r"^(xs\d) (.*)$", line)
        if match:
            found[match[1]] = re.sub(r"\bVSS\b", "0", match[2]).lower()
    return found


# The drawn section 3 carries its parameters in the comment below its instance, and the
# parameters of its schematic detector, which the detector benches use, in the comment after that.
def core_detectors():
    found = {}
    lines = logical_lines("cells/core.sp")
    for index, line in enumerate(lines):
        match = re.match(r"^xs(\d) (.*)$", line)
        if not match:
            continue
        words = match[2].split()
        nodes = [w for w in words if "=" not in w]
        params = dict(w.split("=", 1) for w in words if "=" in w)
        if nodes[-1] == "section3":
            schematic = re.fullmatch(r"\*\s*schematic detector\s+(\S+)\s+(.+)", lines[index + 2])
            params = dict(w.split("=", 1) for w in schematic[2].split())
            found[int(match[1])] = (schematic[1].lower(), params)
            continue
        expected = {"wscale": params["dscale"], "bscale": params["wscale"], "cfilter": params["cfilter"],
                    "drop1": params["ddrop1"], "drop4": params["ddrop4"]}
        found[int(match[1])] = (nodes[7].lower(), expected)
    return found


def bench_detectors(path):
    found = {}
    for line in logical_lines(path):
        match = re.match(r"^xdet(\d) (.*)$", line)
        if match:
            words = match[2].split()
            found[int(match[1])] = (words[4], dict(w.split("=", 1) for w in words if "=" in w))
    return found


def test_partial_benches_size_their_sections_as_the_core():
    core = sections("cells/core.sp")
    assert len(core) == 8
    for bench, count in (("benches/dynrange.sp", 4), ("benches/detector.sp", 2)):
        partial = sections(bench)
        assert sorted(partial) == [f"xs{k}" for k in range(1, count + 1)]
        for name, line in partial.items():
            assert line == core[name], f"{bench} {name}"


def test_detector_benches_bias_their_detectors_as_the_core():
    core = core_detectors()
    assert sorted(core) == list(range(1, 9))
    for bench in ("benches/conversion.sp", "benches/detectors.inc", "benches/offset_loops.sp", "benches/placement.inc"):
        detectors = bench_detectors(bench)
        assert sorted(detectors) == list(range(1, 9)), bench
        for tap, expected in core.items():
            assert detectors[tap] == expected, f"{bench} xdet{tap}"


def source_resistances(path):
    return {match[1]: match[2] for line in logical_lines(path) if (match := re.match(r"^rsrc(\d[pn]) \S+ \S+ (\S+)$", line))}


def test_placement_fixture_feeds_its_detectors_as_the_conversion_bench():
    conversion = source_resistances("benches/conversion.sp")
    assert len(conversion) == 16
    for bench in ("benches/detectors.inc", "benches/placement.inc"):
        assert source_resistances(bench) == conversion, bench
    fixture = logical_lines("benches/placement.inc")
    for tap in range(1, 9):
        for side in "pn":
            assert sum(line.startswith((f"btone{tap}{side} ", f"rsrc{tap}{side} ", f"cenv{side}{tap} ")) for line in fixture) == 3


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
