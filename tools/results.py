"""Writes the results table of README.md and doc/datasheet.md from a signoff run's spec/values.csv.

Usage: python3 tools/results.py [build/signoff/tiacs/spec/values.csv]. The table goes between the
markers '<!-- results -->' and '<!-- end results -->' of both files. A row that signoff left out of
values.csv, because one of its runs gave no value, takes the figures of the runs that did from their
post.log beside the csv, and is marked open.
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow", "fast")
START, END = "<!-- results -->", "<!-- end results -->"


def limits():
    rows = {}
    for path in ("signoff/tiacs.limits.toml", "signoff/tiacs.toml"):
        for row in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


def worst(row, values):
    """The value nearest its limit: the largest under a max, the smallest over a min."""
    return max(values) if "max" in row else min(values)


def bound(row):
    parts = ([f"≥ {row['min']:g}"] if "min" in row else []) + ([f"≤ {row['max']:g}"] if "max" in row else [])
    return " and ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def from_logs(folder, figure, samples):
    """Values of BENCH.NAME printed in each run's post.log, by corner: mismatch runs or nominal ones."""
    bench, name = figure.split(".")
    found = {}
    for log in sorted((folder / bench).glob("*/post.log")):
        if ("_sample_" in log.parent.name) != bool(samples):
            continue
        for line in log.read_text().splitlines():
            key, _, value = line.partition(" = ")
            if key == name:
                found.setdefault(log.parent.name.split("_")[0], []).append(float(value))
    return found


def table(values_csv):
    rows, found, partial = limits(), {}, set()
    with open(values_csv) as handle:
        for entry in csv.DictReader(handle):
            corner = entry["where"].split()[0]
            found.setdefault(entry["row"], {}).setdefault(corner, []).append(float(entry["value"]))
    for name, row in rows.items():
        if name not in found and (logged := from_logs(Path(values_csv).parent, row["figure"], row.get("samples"))):
            found[name], partial = logged, partial | {name}
    lines = ["| row | figure | limit | tt | slow | fast | unit |", "|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        if name not in found:
            continue
        cells = []
        for corner in CORNERS:
            values = found[name].get(corner)
            text = "" if not values else f"{worst(row, values):.4g}"
            if values and row.get("samples"):
                text += f" (worst of {len(values)} of {row['samples']} samples)"
            cells.append(text)
        label = f"{name} (open)" if name in partial else name
        lines.append(f"| {label} | {row['figure']} | {bound(row)} | " + " | ".join(cells) + f" | {row.get('unit', '')} |")
    return "\n".join(lines)


def main(argv):
    source = Path(argv[1] if len(argv) > 1 else ROOT / "build/signoff/tiacs/spec/values.csv")
    if not source.is_file():
        sys.exit(f"results.py: no {source}; run make test first")
    text = (f"{START}\n<!-- written by tools/results.py from {source.relative_to(ROOT) if source.is_relative_to(ROOT) else source} -->\n"
            f"{table(source)}\n{END}")
    for path in (ROOT / "README.md", ROOT / "doc/datasheet.md"):
        page = path.read_text()
        if START not in page or END not in page:
            sys.exit(f"results.py: {path} has no results markers")
        head, rest = page.split(START, 1)
        path.write_text(head + text + rest.split(END, 1)[1])


if __name__ == "__main__":
    main(sys.argv)
