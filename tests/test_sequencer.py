import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PORTS = ["CLK", "PD", "BIAS_EN", "CMFB_EN", "DET_RST", "READY", "VDD", "VSS"]
OUTPUTS = ("BIAS_EN", "CMFB_EN", "DET_RST", "READY")
DRIVING_PINS = {"X", "Y", "Z", "Q", "Q_N", "GCLK", "L_HI", "L_LO"}


def kit_pins():
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    pins = {}
    for line in cells.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


def subcircuit(text, name):
    """Ports and kit cell instances of one subcircuit, each instance as (cell, {pin: net})."""
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line, re.I))
    ports = lines[start].split()[2:]
    pins, instances = kit_pins(), []
    for line in lines[start + 1:]:
        fields = line.split()
        if fields and fields[0].lower() == ".ends":
            break
        if fields and fields[0][0] in "xX" and fields[-1].startswith("sg13g2_"):
            cell = fields[-1]
            assert len(fields) - 2 == len(pins[cell]), line
            instances.append((cell, dict(zip(pins[cell], fields[1:-1]))))
    return ports, instances


def output_cells(instances):
    """Cell driving each output pin; every pin must have exactly one driver and no other reader."""
    found = {}
    for pin in OUTPUTS:
        drivers = [cell for cell, nets in instances if any(nets.get(name) == pin for name in DRIVING_PINS)]
        readers = [cell for cell, nets in instances
                   if any(net == pin for name, net in nets.items() if name not in DRIVING_PINS | {"VDD", "VSS"})]
        assert len(drivers) == 1, f"{pin} is driven by {drivers}"
        assert not readers, f"{pin} is read by {readers}"
        found[pin] = drivers[0]
    return found


def test_netlist_ports_and_output_buffers():
    ports, instances = subcircuit((ROOT / "build/rtl/sequencer.spice").read_text(), "sequencer")
    assert ports == PORTS
    cells = output_cells(instances)
    assert all(re.fullmatch(r"sg13g2_buf_\d+", cell) for cell in cells.values()), cells


def test_wakeup_bench_buffers_match_the_netlist():
    _, netlist = subcircuit((ROOT / "build/rtl/sequencer.spice").read_text(), "sequencer")
    ports, bench = subcircuit((ROOT / "benches/sequencer_cosim.inc").read_text(), "sequencer_cosim")
    assert ports == PORTS
    assert output_cells(bench) == output_cells(netlist)
