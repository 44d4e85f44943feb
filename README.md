# TIACS

TIACS is an analog hard macro on IHP SG13G2 that splits a software-defined radio receiver's IF band into eight constant-Q channels, with best frequencies from 100 MHz down to 12.5 MHz at a ratio of 1.346 between neighbours. It is an integrated RF cochlea: an exponentially tapered, unidirectional cascade of Lyon-Mead gm-C biquads, each tap followed by a rectifier and an RC envelope detector, so one pass of the input gives a spectrum-occupancy estimate. It runs from 1.08 to 1.32 V on sg13_lv devices over -40 to 125 C and is powered down between scans by one pin.

```
 INP/INN ─► buffer ─► S1 ─► S2 ─► S3 ─► S4 ─► S5 ─► S6 ─► S7 ─► S8
                       │     │     │     │     │     │     │     │
                       D1    D2    D3    D4    D5    D6    D7    D8 ─► ENVP/ENVN[1:8]
 IBIAS ─► bias: Q0, Q8, rppd line (7 × 7.7 mV), VCM ─► VB[1:8]
 CLK, PD ─► sequencer ─► BIAS_EN, CMFB_EN, DET_RST ─► core;  READY
```

The pole of each section is set by its tail current. The currents fall by 1.346 a tap because an rppd line splits U_T ln 8, the VBE difference of two npn13G2 reference diodes of 6 and 48 units, into seven equal drops between the bases of the tail units. Each detector is a four-stage limiting chain on tails of eight separate npn units, with an offset loop and one rectifier pair coupled from the last stage, so its offsets never reach the rectifier's gates. While DET_RST is high, switches hold stage 2's gates so a live tap can't reach the sample, and ENVN samples ENVP's own idle level, so the detector's own offsets do not reach ENVP - ENVN. A SystemVerilog sequencer, clocked at 50 MHz, enables the bias line, then the common-mode feedback, releases the detectors after a counted settle time and asserts READY.

## Results

Every figure is the worst value at each corner of the sign-off run `signoff run signoff/tiacs.toml` (`make test`). Section 3 is drawn (`make layout`), clean in DRC and LVS (`signoff run signoff/section.toml`), and every cascade bench simulates its extracted netlist; the rest of the circuit is schematic with junction areas and estimated wire loads. The drawn section 3 still carries the previous detector, so the benches of the whole core run it at tap 3, while the detector benches (detector, conversion, idle, hold, offset loops, placement screen) run the present detector at all eight taps. The real-number model is not built yet. The wakeup_time, ready_valid, channel_contrast and peak_tap rows use a 12.5 MHz tone of 1.5 mV differential peak from a source of 50 ohm a side, present through power-down (wakeup bench). At slow a stronger tone reads no contrast: at 2.4 mV, which puts tap 8 about 7 dB below full scale, every tap reads 76 to 116 mV, tap 1 112.6 mV against tap 8's 106.0 mV, and tap 2 highest, a contrast of -0.53 dB (dev run of the wakeup deck at slow with that tone, commit 1103635, section 3 extracted; tap 8's level from the tuning bench's gain at slow). This case fails, beside the placement misses that signoff/pending lists. The envelope_idle, envelope_idle_at_ready and envelope_offset rows come from the idle bench, which runs the bias cell and the eight detectors alone, each tap on its output resistance to VCM. Woken by the sequencer in the whole circuit with no tone, the empty taps read more: at slow taps 7 and 8 read 0.76 mV at READY and 0.72 mV 1.6 us later, and at tt the worst tap reads 0.24 mV (dev run of the wakeup deck with no tone at slow and tt, commit 1103635, section 3 extracted). Rows missed or not yet measured stand in `signoff/pending` with their reasons. A row marked open has a corner or a sample that gave no figure, and its cells hold the figures of the runs that did.

<!-- results -->
<!-- written by tools/results.py from build/signoff/tiacs/spec/values.csv of the fresh-clone .ci/run of 8cfe24e -->
| row | figure | limit | tt | slow | fast | unit |
|---|---|---|---|---|---|---|
| bf_ratio | tuning.ratio_dev_pct | ≤ 12 | 1.704 | 2.562 | 1.817 | % |
| bf_ratio_mismatch (open) | tuning.ratio_dev_pct | ≤ 12 | 6.853 (worst of 28 of 30 samples) |  |  | % |
| top_bf | tuning.bf1_mhz | ≥ 75 and ≤ 125 | 105.7 | 97.39 | 108.2 | MHz |
| channel_grid | tuning.grid_dev_pct | ≤ 15 | 5.74 |  |  | % |
| dynamic_range | dynrange.dr_db | ≥ 36 | 40.46 | 38.01 | 43.04 | dB |
| dynamic_range_stretch | dynrange.dr_db | ≥ 42 (stretch) | 40.46 | 38.01 | 43.04 | dB |
| active_current | wakeup.active_ma | ≤ 2.5 | 2.497 |  |  | mA |
| powerdown_current | powerdown.pd_ua | ≤ 10 |  |  | 5.617 | uA |
| wakeup_time | wakeup.wake_us | ≤ 2 | 1.644 | 1.687 | 1.678 | us |
| wakeup_time_stretch | wakeup.wake_us | ≤ 1 (stretch) | 1.644 | 1.687 | 1.678 | us |
| ready_valid | wakeup.ready_margin_ns | ≥ 0 | 260.9 | 218.4 | 227.2 | ns |
| channel_contrast | wakeup.contrast_db | ≥ 3 | 14.32 | 6.075 | 16 | dB |
| startup | wakeup.cm_err_mv | ≤ 50 | 7.66 | 6.983 | 13.98 | mV |
| cmfb_stability | stability.cmfb_pm_deg | ≥ 45 | 70.48 | 71.32 | 75.17 | deg |
| bias_stability | stability.bias_pm_deg | ≥ 45 | 64.54 | 67.7 | 63.08 | deg |
| section_q_low | stability.q_min | ≥ 0.707 | 1.353 | 1.459 | 1.237 |  |
| section_q_high | stability.q_max | ≤ 3 | 1.505 | 1.605 | 1.393 |  |
| envelope_full_scale | detector.env_full_mv | ≥ 20 | 158.1 | 139.4 | 161 | mV |
| envelope_weak_tone | detector.env_weak_mv | ≥ 1 | 4.186 | 10.55 | 1.106 | mV |
| envelope_reset_tone | detector.reset_tone_db | ≤ 0.5 | 0.00133 | 0.007495 | 9.96e-05 | dB |
| conversion_spread | conversion.spread_db | ≤ 2 | 0.9898 | 1.574 | 1.23 | dB |
| envelope_weak_tone_mismatch (open) | detector.env_weak_mv | ≥ 1 | 3.487 (worst of 27 of 30 samples) |  |  | mV |
| conversion_spread_mismatch | conversion.spread_db | ≤ 4 | 3.177 (worst of 30 of 30 samples) |  |  | dB |
| conversion_lowest_mismatch | conversion.env_min_mv | ≥ 69.6 | 80.4 (worst of 30 of 30 samples) |  |  | mV |
| offset_loop_stability | offset_loops.offset_pm_deg | ≥ 45 | 74.13 | 65.47 | 82.08 | deg |
| envelope_idle | idle.env_idle_mv | ≤ 0.5 | 0.006301 | 0.1245 | 0.008032 | mV |
| envelope_idle_mismatch | idle.env_idle_mv | ≤ 0.5 | 0.04858 (worst of 30 of 30 samples) | 1.119 (worst of 30 of 30 samples) |  | mV |
| envelope_idle_at_ready | idle.env_ready_mv | ≤ 0.5 | 0.04715 | 0.1948 | 0.0222 | mV |
| envelope_idle_at_ready_mismatch | idle.env_ready_mv | ≤ 0.5 | 0.09034 (worst of 30 of 30 samples) | 1.182 (worst of 30 of 30 samples) |  | mV |
| envelope_offset | idle.env_offset_mv | ≤ 0.5 | 0.005919 | 0.1245 | 0.008539 | mV |
| envelope_hold | hold.hold_mv | ≤ 0.5 |  |  | 0.05899 | mV |
| peak_tap | wakeup.peak_tap | ≥ 8 and ≤ 8 | 8 | 7 | 8 |  |
| placement_screen | placement.own_taps | ≥ 8 and ≤ 8 | 7 | 3 | 8 |  |
| placement_odd_tones | placement_odd.own_taps | ≥ 4 and ≤ 4 | 2 | 1 |  |  |
| placement_even_tones | placement_even.own_taps | ≥ 4 and ≤ 4 | 2 | 1 |  |  |
<!-- end results -->

## Use

Two commands on a fresh machine, from the project's root:

| command | does |
|---|---|
| `make` | the main job: builds the sequencer, runs the whole-circuit wake-up at typical (transistors, sequencer in Icarus through d_cosim), prints the tap envelopes and plots them to build/wakeup_tt.png |
| `make test` | the measurement tests (pytest), the check that the drawn section 3 matches core.sp, `signoff run signoff/section.toml` (DRC, LVS, extraction, section Q), then `signoff run signoff/tiacs.toml` over every corner and the mismatch samples; `.ci/run` calls it |

Both install the pinned Python packages of `tools/requirements.txt` into build/python first. Other targets: `make layout` (section 3 GDS from its Magic script), `make plots` (the datasheet's curves), `make plot-check` (the plot script on known data) and `make crossings` (the short benches at the split corners, outside CI; see doc/crossings.md).

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`), besides ngspice 45, Yosys with read_slang, Icarus Verilog 13, Magic, KLayout, Netgen, Python 3 with venv and pip, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the run ends in `SIGNOFF OPEN`.

`.ci/run` in a fresh clone with an empty HOME took 2507 s of wall time for `make test` on 8 cores (commit 8cfe24e, which made the table above), over the 30-minute aim. The mismatch samples of the detector, conversion and idle benches (30 each, the idle ones at tt and slow), the placement screen at three corners (about 7.5 CPU minutes each) and the four whole-core tone runs (8.5 to 10.7 minutes each, on Sparse) take most of it. Every bench but tuning, conversion and the whole-core tone runs solves with KLU, and dynrange switches to Sparse for its .noise alone. Two tuning samples and three detector samples find no operating point and stop after gmin and source stepping.

## Files

| folder | holds |
|---|---|
| cells/ | one SPICE subcircuit a file: tiacs, core, buffer, bias, section, cmfb, detector, detector_drawn (the previous detector, which the drawn section 3 still carries) and section3 (the drawn section, generated by layout/section3_netlist.py from section, cmfb and detector_drawn) |
| layout/ | the Magic Tcl script of section 3, its make fragment and its netlist generator |
| rtl/ | sequencer.sv and the make fragment that synthesises it onto kit cells and compiles it for d_cosim |
| benches/ | ngspice decks, the measurement code (measure.py) and the script that prints each bench's figures (post.py) |
| signoff/ | the configurations of the macro (tiacs.toml) and of the drawn section (section.toml), the locked limits copies and the pending list |
| tests/ | measurement, sequencer and layout tests, their known-answer decks in tests/cases, the planted faults in tests/faults |
| doc/ | datasheet, design review table, design notes, plots |
| tools/ | datasheet plots and the results table (results.py, which writes the table in this file and the datasheet) |
