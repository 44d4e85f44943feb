# TIACS datasheet

TIACS splits a differential IF input into eight constant-Q channels with best frequencies of 100, 74.3, 55.2, 41.0, 30.5, 22.6, 16.8 and 12.5 MHz, and gives one envelope per channel. It is built on IHP SG13G2 with sg13_lv devices, bipolar npn13G2 tail sources, rppd resistors and cap_cmim capacitors. The sections are a unidirectional cascade, so each tap is a low-pass of increasing order that peaks at its own best frequency and the envelopes form a coarse spectrum.

Every figure below is taken from the schematic with estimated wire loads, at the corner named, by the bench in brackets. No layout has been drawn yet, so there is no extracted figure. Figures of the real-number model are not given because the model is not built yet.

## Operation

Hold PD high while the supplies ramp, because the macro has no power-on reset. VDDA and VDDD are one supply on two pins and must stay within 30 mV of each other. IBIAS must be fed by a PMOS mirror on VDDA carrying 24 uA at 27 C, proportional to absolute temperature. In power-down the macro pulls IBIAS up to VDDA so that the mirror stops.

When PD falls, the sequencer counts 50 MHz clocks at CLK:

| state | outputs | length |
|---|---|---|
| OFF | DET_RST high, all else low | until PD is low, then 2 clocks of synchronisation |
| BIAS | BIAS_EN | 25 clocks (500 ns) |
| CMFB | BIAS_EN, CMFB_EN | 20 clocks (400 ns) |
| SETTLE | BIAS_EN, CMFB_EN, DET_RST low | 40 clocks (800 ns) |
| READY | READY as well | until PD rises |

PD is asynchronous. Its rise drops every enable at once and stops the clock at the clock gate.

## Pins

| pin | direction | function |
|---|---|---|
| VDDA, VDDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | in | IF input, AC coupled on chip (2 pF and 100 kohm a side) |
| IBIAS | in | 24 uA at 27 C, PTAT, into the macro |
| CLK | in | 50 MHz |
| PD | in | power-down, high active |
| READY | out | envelopes valid |
| ENVP[1:8], ENVN[1:8] | out | tap envelope and its reference; the envelope is ENVP - ENVN, into up to 0.5 pF |

## Characteristics

Worst value at each corner, schematic, from `signoff run signoff/tiacs.toml`. Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, worst-case passives and HBT) and fast (ff, 1.32 V, 125 C, best-case passives and HBT).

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

## Curves

The tap responses at tt come from the tuning bench (`make plots`, schematic):

![tap responses](tuning_tt.png)

The wake-up at tt comes from the wakeup bench, the whole circuit with the sequencer in Icarus (`make plots`, schematic):

![wake-up](wakeup_tt.png)

## Caveats

- The wake-up plot starts with a spike on every envelope. At time 0 the bench's sequencer outputs are not yet driven, so DET_RST is low and the envelope pins float in the operating point. The spike is gone within a nanosecond, once DET_RST is driven high.

- The envelope scale differs from tap to tap. On the 12.5 MHz tone at tt, tap 8 at its best frequency reads 113 mV while taps 6 and 7 read 139 and 144 mV (wakeup bench, schematic), because the lower taps' detectors run at lower current. Compare taps against a per-tap calibration, not against each other.
- The envelope is compressive. Successive-detection stages make it roughly logarithmic in the tap level, so it marks occupancy and relative level, not power.
- The detector's coupled nodes float after DET_RST falls and keep the level stored at release. Scans far longer than the few microseconds simulated here may drift with junction leakage at 125 C. This has not been simulated.
- The tap 1 detector's input high-pass sits near 26 MHz, so a 12.5 MHz tone reads about 7 dB lower at tap 1 than at the tap itself (estimated from the coupling network, not simulated).
