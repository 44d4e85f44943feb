import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import post

ROOT = Path(__file__).resolve().parents[1]
FIXTURE_CELLS = ("cells/bias.sp", "cells/detector.sp", "benches/fixture.inc")
ERRORS = re.compile(r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|no such command|"
                    r"Unable to open|^Undefined parameter|^Too (few|many) parameters|failed!")
SOURCE_LINE = re.compile(r"(?i)^(btone(\d)[pn] \S+ \S+ v =).*$")


def include(path):
    return f'.include "{path if Path(path).is_absolute() else ROOT / path}"'


def cascade_deck(header, netlist):
    """benches/tuning.sp on this corner's header, with section 3 taken from the configured netlist."""
    title, *body = (ROOT / "benches/tuning.sp").read_text().splitlines()
    lines = [title, include(header), include(netlist)]
    for line in body:
        match = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        if match and Path(match[1]).name == "section3.sp":
            continue
        lines.append(include(match[1]) if match else line)
    return "\n".join(lines) + "\n"


def fixture_deck(header, best, offset):
    """Detectors at the given tone offset, each fed its tone's best frequency with the levels stepped."""
    detectors = post.placement_detectors(offset)
    circuit = [f"{match[1]} 0" if (match := SOURCE_LINE.match(line)) and int(match[2]) not in detectors else line
               for line in (ROOT / "benches/placement.inc").read_text().splitlines()]
    schedule = post.placement_schedule(offset)
    points = []
    for k, (level, end) in enumerate(schedule):
        amplitude = post.placement_amplitude(level)
        points += [(0.0 if k == 0 else schedule[k - 1][1] + post.PLACEMENT_EDGE, amplitude), (end, amplitude)]
    names = sorted(detectors)
    saved = " ".join(f"envp{j} envn{j} tone{j}p tone{j}n" for j in names)
    lines = [f"TIACS placement screen, detectors fed a tone {offset:+d} channels from their own",
             include(header), *map(include, FIXTURE_CELLS), *circuit, "",
             *(f".param freq{j}={best[channel - 1]:.10g}" for j, channel in detectors.items()),
             "vamp amp 0 pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")",
             "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"save amp {saved}", f"tran 0.25n {schedule[-1][1]:.6g}", "let amplitude = v(amp)",
             *(f"let env{j} = v(envp{j}) - v(envn{j})" for j in names),
             *(f"let tone{j} = v(tone{j}p) - v(tone{j}n)" for j in names),
             f"wrdata detectors_{offset:+d}.txt amplitude " + " ".join(f"env{j}" for j in names) + " " + " ".join(f"tone{j}" for j in names),
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or (error := ERRORS.search(text)):
        line = error[0].strip() if done.returncode == 0 else f"exit code {done.returncode}"
        sys.exit(f"placement: ngspice failed on {name}.sp ({line}); see {folder / name}.log")


def main():
    try:
        folder, header, netlist = (Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        sys.exit(f"placement: {missing} is not set; run this through signoff")

    # CASCADE
    simulate(folder, "cascade", cascade_deck(header, netlist))
    try:
        _, _, best = post.cascade_response(folder)
    except post.MeasureError as error:
        sys.exit(f"placement: {error}")

    # DETECTORS
    for offset in post.PLACEMENT_OFFSETS:
        simulate(folder, f"detectors_{offset:+d}", fixture_deck(header, best, offset))

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    main()
