#!/usr/bin/env python3
import math
import re
import sys

INSTANCE = "xs3"
LEFT_OUT = {"cparasitic"}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def logical_lines(path):
    lines = []
    with open(path) as f:
        for line in f:
            line = line.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return lines


def read_subckts(paths):
    cells = {}
    for path in paths:
        name = None
        for line in logical_lines(path):
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                ports = [w for w in words[2:] if "=" not in w]
                params = dict(w.split("=") for w in words[2:] if "=" in w)
                cells[name] = {"ports": ports, "params": params, "lines": []}
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                cells[name]["lines"].append(words)
    # Section 3 is drawn with the detector of its layout, which may lag the schematic one.
    if "detector_drawn" in cells:
        cells["detector"] = cells.pop("detector_drawn")
    for needed in ("section", "cmfb", "detector"):
        if needed not in cells:
            sys.exit(f"section3_netlist: no {needed} subcircuit")
    return cells


# Once the core places the drawn cell, its instance carries no parameters, and the
# comment line right below it gives those of the section it was drawn from.
def position(path):
    lines = logical_lines(path)
    with open(path) as f:
        raw = [line.strip() for line in f]
    for line in lines:
        words = line.split()
        if words[0].lower() != INSTANCE:
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        if nodes[-1] == "section":
            return dict(w.split("=", 1) for w in words[1:] if "=" in w)
        if nodes[-1] != "section3":
            sys.exit(f"section3_netlist: {INSTANCE} in {path} is neither section nor section3")
        start = next(i for i, r in enumerate(raw) if r.split()[:1] == [words[0]])
        for following in raw[start + 1:]:
            match = re.fullmatch(r"\*\s*drawn as section\s+(.+)", following)
            if match:
                return dict(w.split("=", 1) for w in match.group(1).split())
            if not following.startswith("+"):
                break
        sys.exit(f"section3_netlist: no '* drawn as section ...' line below {INSTANCE} in {path}")
    sys.exit(f"section3_netlist: no {INSTANCE} in {path}")


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def evaluate(text, scope):
    text = text.strip("{}")
    expression = re.sub(r"\b([0-9.]+)([fpnum])\b", lambda m: f"({m.group(1)}*{SUFFIX[m.group(2)]})", text)
    return eval(expression, {"__builtins__": {}, "sqrt": math.sqrt, "max": max, "min": min}, dict(scope))


def scope_of(cell, given):
    scope = {key: number(value) for key, value in cell["params"].items()}
    scope.update(given)
    return scope


def expand(cells, name, scope, nets, prefix, out):
    for words in cells[name]["lines"]:
        nodes = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        model = nodes.pop()
        if model in LEFT_OUT:
            continue
        nodes = [nets.get(n, prefix + n) for n in nodes]
        values = {key: evaluate(value, scope) for key, value in params.items()}
        if model in cells:
            inner = dict(zip(cells[model]["ports"], nodes))
            expand(cells, model, scope_of(cells[model], values), inner, prefix + words[0] + "_", out)
            continue
        out.append((prefix + words[0], nodes, model, values))


def size(key, value):
    if key in ("w", "l"):
        return f"{key}={value * 1e6:.5g}u"
    if isinstance(value, float) and value != int(value):
        return f"{key}={value:.6g}"
    return f"{key}={int(value)}"


def main():
    core, *sources, target = sys.argv[1:]
    cells = read_subckts(sources)
    given = {key: number(value) for key, value in position(core).items()}
    unknown = set(given) - set(cells["section"]["params"])
    if unknown:
        sys.exit(f"section3_netlist: {INSTANCE} sets parameters that section does not have: {sorted(unknown)}")
    devices = []
    nets = {port: port for port in cells["section"]["ports"]}
    expand(cells, "section", scope_of(cells["section"], given), nets, "", devices)
    ports = cells["section"]["ports"]
    used = {n for _, nodes, _, _ in devices for n in nodes}
    missing = [p for p in ports if p not in used]
    if missing:
        sys.exit(f"section3_netlist: ports not used by any device: {missing}")
    lines = [
        "* Generated by layout/section3_netlist.py from cells/section.sp, cmfb.sp and detector_drawn.sp,",
        f"* with the parameters of {INSTANCE} in cells/core.sp: {' '.join(f'{k}={v}' for k, v in position(core).items())}",
        "* Do not edit; run make section3-netlist.",
        f".subckt section3 {' '.join(ports)}",
    ]
    for name, nodes, model, values in devices:
        lines.append(" ".join([name, *nodes, model, *(size(k, v) for k, v in values.items())]))
    lines.append(".ends section3")
    with open(target, "w") as f:
        f.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
