# TIACS

TIACS is an analog hard macro on IHP SG13G2 that splits a software-defined radio receiver's IF band into eight constant-Q channels, with best frequencies from 100 MHz down to 12.5 MHz at a ratio of 1.346 between neighbours. It is an integrated RF cochlea: an exponentially tapered, unidirectional cascade of Lyon-Mead gm-C biquads, each tap followed by a rectifier and an RC envelope detector, so one pass of the input gives a spectrum-occupancy estimate. It runs from 1.08 to 1.32 V on sg13_lv devices over -40 to 125 C and is powered down between scans by one pin.

```
 INP/INN ─► buffer ─► S1 ─► S2 ─► S3 ─► S4 ─► S5 ─► S6 ─► S7 ─► S8
                       │     │     │     │     │     │     │     │
                       D1    D2    D3    D4    D5    D6    D7    D8 ─► ENVP/ENVN[1:8]
 IBIAS ─► bias: Q0, Q8, rppd line (7 × 7.7 mV), VCM ─► VB[1:8]
 CLK, PD ─► sequencer ─► BIAS_EN, CMFB_EN, DET_RST ─► core;  READY
```

The pole of each section is set by its tail current. The currents fall by 1.346 a tap because an rppd line splits U_T ln 8, the VBE difference of two npn13G2 reference diodes of 6 and 48 units, into seven equal drops between the bases of the tail units. A SystemVerilog sequencer, clocked at 50 MHz, enables the bias line, then the common-mode feedback, releases the detectors after a counted settle time and asserts READY.

## Results

RESULTS_TABLE

## Use

Two commands on a fresh machine, from the project's root:

| command | does |
|---|---|
| `make` | the main job: builds the sequencer, runs the whole-circuit wake-up at typical (transistors, sequencer in Icarus through d_cosim), prints the tap envelopes and plots them to build/wakeup_tt.png |
| `make test` | the measurement tests (pytest), then `signoff run signoff/tiacs.toml` over every corner and the mismatch samples; `.ci/run` calls it |

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`), besides ngspice 45, Yosys with read_slang, Icarus Verilog 13, Python 3 with NumPy, pytest and Matplotlib, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the run ends in `SIGNOFF OPEN`.

CI_TIME

## Files

| folder | holds |
|---|---|
| cells/ | one SPICE subcircuit a file: tiacs, core, buffer, bias, section, cmfb, detector |
| rtl/ | sequencer.sv and the make fragment that synthesises it onto kit cells and compiles it for d_cosim |
| benches/ | ngspice decks, the measurement code (measure.py) and the script that prints each bench's figures (post.py) |
| signoff/ | the configuration, the locked limits copy and the pending list |
| tests/ | measurement tests, their known-answer decks in tests/cases |
| doc/ | datasheet, design review table, design notes, plots |
| tools/ | plotting |
