# TIACS

TIACS is an analog hard macro on IHP SG13G2 that splits a software-defined radio receiver's IF band into eight constant-Q channels, with best frequencies from 100 MHz down to 12.5 MHz at a ratio of 1.346 between neighbours. It is an integrated RF cochlea: an exponentially tapered, unidirectional cascade of Lyon-Mead gm-C biquads, each tap followed by a rectifier and an RC envelope detector, so one pass of the input gives a spectrum-occupancy estimate. It runs from 1.08 to 1.32 V on sg13_lv devices over -40 to 125 C and is powered down between scans by one pin.

```
 INP/INN ─► buffer ─► S1 ─► S2 ─► S3 ─► S4 ─► S5 ─► S6 ─► S7 ─► S8
                       │     │     │     │     │     │     │     │
                       D1    D2    D3    D4    D5    D6    D7    D8 ─► ENVP/ENVN[1:8]
 IBIAS ─► bias: Q0, Q8, rppd line (7 × 7.7 mV), VCM ─► VB[1:8]
 CLK, PD ─► sequencer ─► BIAS_EN, CMFB_EN, DET_RST ─► core;  READY
```

The pole of each section is set by its tail current. The currents fall by 1.346 a tap because an rppd line splits U_T ln 8, the VBE difference of two npn13G2 reference diodes of 6 and 48 units, into seven equal drops between the bases of the tail units. Each detector is a four-stage limiting chain with an offset loop and one rectifier pair. While DET_RST is high its input pair is cut off and ENVN samples ENVP's own idle level, so an empty channel reads zero whatever the detector's offsets. A SystemVerilog sequencer, clocked at 50 MHz, enables the bias line, then the common-mode feedback, releases the detectors after a counted settle time and asserts READY.

## Results

Every figure is the worst value at each corner of the sign-off run `signoff run signoff/tiacs.toml` (`make test`). Section 3 is drawn (`make layout`), clean in DRC and LVS (`signoff run signoff/section.toml`), and every cascade bench simulates its extracted netlist; the rest of the circuit is schematic with junction areas and estimated wire loads. The real-number model is not built yet. Rows missed or not yet measured stand in `signoff/pending` with their reasons. A row marked open has a corner or a sample that gave no figure, and its cells hold the figures of the runs that did.

<!-- results -->
<!-- written by tools/results.py from build/signoff/tiacs/spec/values.csv -->
| row | figure | limit | tt | slow | fast | unit |
|---|---|---|---|---|---|---|
| bf_ratio | tuning.ratio_dev_pct | ≤ 12 | 0.4497 | 2.443 | 2.323 | % |
| bf_ratio_mismatch (open) | tuning.ratio_dev_pct | ≤ 12 | 7.134 (worst of 24 of 30 samples) |  |  | % |
| top_bf | tuning.bf1_mhz | ≥ 75 and ≤ 125 | 99.46 | 95.01 | 104.4 | MHz |
| channel_grid | tuning.grid_dev_pct | ≤ 15 | 0.7786 |  |  | % |
| dynamic_range | dynrange.dr_db | ≥ 36 | 39.94 | 38.61 | 42.39 | dB |
| dynamic_range_stretch | dynrange.dr_db | ≥ 42 (stretch) | 39.94 | 38.61 | 42.39 | dB |
| active_current | wakeup.active_ma | ≤ 2.5 | 2.433 |  |  | mA |
| powerdown_current | powerdown.pd_ua | ≤ 10 |  |  | 4.518 | uA |
| wakeup_time (open) | wakeup.wake_us | ≤ 2 | 1.554 |  | 1.421 | us |
| wakeup_time_stretch (open) | wakeup.wake_us | ≤ 1 (stretch) | 1.554 |  | 1.421 | us |
| ready_valid (open) | wakeup.ready_margin_ns | ≥ 0 | 190.9 |  | 324.1 | ns |
| channel_contrast (open) | wakeup.contrast_db | ≥ 3 | 9.176 |  | 18.16 | dB |
| startup (open) | wakeup.cm_err_mv | ≤ 50 | 7.723 |  | 14 | mV |
| cmfb_stability | stability.cmfb_pm_deg | ≥ 45 | 67.29 | 59.87 | 69.79 | deg |
| bias_stability | stability.bias_pm_deg | ≥ 45 | 46.18 | 39.41 | 48.39 | deg |
| section_q_low | stability.q_min | ≥ 0.707 | 1.515 | 1.459 | 1.374 |  |
| section_q_high | stability.q_max | ≤ 3 | 1.555 | 1.578 | 1.504 |  |
| envelope_full_scale | detector.env_full_mv | ≥ 20 | 165.7 | 169.4 | 116.9 | mV |
| envelope_weak_tone | detector.env_weak_mv | ≥ 1 | 1.598 | 2.706 | 0.6394 | mV |
| envelope_idle | detector.env_idle_mv | ≤ 0.5 | 0.08631 | 0.03127 | 0.2077 | mV |
| envelope_offset | detector.env_offset_mv | ≤ 0.5 | 0.08632 | 0.03128 | 0.2077 | mV |
<!-- end results -->

## Use

Two commands on a fresh machine, from the project's root:

| command | does |
|---|---|
| `make` | the main job: builds the sequencer, runs the whole-circuit wake-up at typical (transistors, sequencer in Icarus through d_cosim), prints the tap envelopes and plots them to build/wakeup_tt.png |
| `make test` | the measurement tests (pytest), the check that the drawn section 3 matches core.sp, `signoff run signoff/section.toml` (DRC, LVS, extraction, section Q), then `signoff run signoff/tiacs.toml` over every corner and the mismatch samples; `.ci/run` calls it |

Both install the pinned Python packages of `tools/requirements.txt` into build/python first. Other targets: `make layout` (section 3 GDS from its Magic script), `make plots` (the datasheet's curves), `make plot-check` (the plot script on known data) and `make crossings` (the short benches at the split corners, outside CI; see doc/crossings.md).

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`), besides ngspice 45, Yosys with read_slang, Icarus Verilog 13, Magic, KLayout, Netgen, Python 3 with venv and pip, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the run ends in `SIGNOFF OPEN`.

`.ci/run` in a fresh clone with an empty HOME took 1731 s and 3372 s of wall time for `make test` on 8 cores, in two runs of nearly the same commit. Most of it goes to the 30 mismatch samples of the tuning bench, some of which search for their operating point until the 30-minute limit of a run, and to the three whole-circuit wake-up runs of about 10 minutes each on one thread.

## Files

| folder | holds |
|---|---|
| cells/ | one SPICE subcircuit a file: tiacs, core, buffer, bias, section, cmfb, detector, and section3 (the drawn section, generated by layout/section3_netlist.py) |
| layout/ | the Magic Tcl script of section 3, its make fragment and its netlist generator |
| rtl/ | sequencer.sv and the make fragment that synthesises it onto kit cells and compiles it for d_cosim |
| benches/ | ngspice decks, the measurement code (measure.py) and the script that prints each bench's figures (post.py) |
| signoff/ | the configurations of the macro (tiacs.toml) and of the drawn section (section.toml), the locked limits copies and the pending list |
| tests/ | measurement, sequencer and layout tests, their known-answer decks in tests/cases, the planted faults in tests/faults |
| doc/ | datasheet, design review table, design notes, plots |
| tools/ | datasheet plots and the results table (results.py, which writes the table in this file and the datasheet) |
