# TIACS datasheet

TIACS splits a differential IF input into eight constant-Q channels with best frequencies of 100, 74.3, 55.2, 41.0, 30.5, 22.6, 16.8 and 12.5 MHz, and gives one envelope per channel. It is built on IHP SG13G2 with sg13_lv devices, bipolar npn13G2 tail sources, rppd resistors and cap_cmim capacitors. The sections are a unidirectional cascade, so each tap is a low-pass of increasing order that peaks at its own best frequency and the envelopes form a coarse spectrum.

Every figure below names its bench and its source. Section 3 (the 55.2 MHz tap) is drawn, and every cascade bench simulates its extracted netlist in place of its schematic; the other seven sections, the buffer, the bias block and the sequencer are schematic with estimated wire loads. Figures of the real-number model are not given because the model is not built yet.

## Operation

Hold PD high while the supplies ramp, because the macro has no power-on reset. VDDA and VDDD are one supply on two pins and must stay within 30 mV of each other. IBIAS must be fed by a PMOS mirror on VDDA carrying 24 uA at 27 C, proportional to absolute temperature. In power-down the macro pulls IBIAS up to VDDA so that the mirror stops.

When PD falls, the sequencer counts 50 MHz clocks at CLK:

| state | outputs | length |
|---|---|---|
| OFF | DET_RST high, all else low | until PD is low, then 2 clocks of synchronisation |
| BIAS | BIAS_EN | 25 clocks (500 ns) |
| CMFB | BIAS_EN, CMFB_EN | 29 clocks (580 ns) |
| SETTLE | BIAS_EN, CMFB_EN, DET_RST low | 39 clocks (780 ns) |
| READY | READY as well | until PD rises |

The counts come from the slow corner with at least 20% margin (wakeup bench, schematic with section 3 extracted). Every integrator node pair comes within 50 mV of VCM 477 ns after CMFB_EN, and every envelope within 10% of its final value 646 ns after release, in `signoff sim signoff/tiacs.toml wakeup --corner slow` on the cells of commit 65c6923 with the count of 39; READY then rises 134 ns after the last envelope settles. The line ends settle within 1 mV 317 ns after BIAS_EN, from a copy of the same run to 1.2 us that also saves them; CMFB_EN then moves them by up to 2.6 mV for about 100 ns.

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

Worst value at each corner from the fresh-clone `signoff run signoff/tiacs.toml` of commit 8cfe24e: schematic, with the extracted netlist of section 3 in the cascade. Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, worst-case passives and HBT) and fast (ff, 1.32 V, 125 C, best-case passives and HBT). The wakeup_time, ready_valid, channel_contrast and peak_tap rows use a 12.5 MHz tone of 1.5 mV differential peak from a source of 50 ohm a side, present through power-down (wakeup bench). At slow a stronger tone reads no contrast: at 2.4 mV, which puts tap 8 about 7 dB below full scale, every tap reads 76 to 116 mV, tap 1 112.6 mV against tap 8's 106.0 mV, and tap 2 highest, a contrast of -0.53 dB (dev run of the wakeup deck at slow with that tone, commit 1103635, section 3 extracted; tap 8's level from the tuning bench's gain at slow). This case fails, beside the placement misses that signoff/pending lists. The envelope_idle, envelope_idle_at_ready and envelope_offset rows come from the idle bench, which runs the bias cell and the eight detectors alone, each tap on its output resistance to VCM; in the whole circuit an empty tap reads more (Envelope detector).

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

## Curves

The tap responses at tt come from the tuning bench of that run (schematic, section 3 extracted; `make plots` redraws them):

![tap responses](tuning_tt.png)

The wake-up at tt comes from the wakeup bench of that run, the whole circuit with the sequencer in Icarus (schematic, section 3 extracted; `make plots` redraws it):

![wake-up](wakeup_tt.png)

## Envelope detector

Each tap's detector is a limiting chain of four gain stages on tails of eight separate npn units, an offset loop around stages 2 and 3, and one rectifier pair coupled from stage 4, whose tail drives ENVP through a 100 kohm, 1.5 pF filter (150 ns). The coupling keeps the offsets of the loop and of stage 4 off the rectifier's gates, so under mismatch the rectifier still follows both halves of a tone. While DET_RST is high, series switches cut stage 2's gates from the coupling to stage 1 and hold switches tie them to their bias level, so a live tap can't reach the sample. Switches also tie the rectifier's gates to their bias level (ref4, 0.4 V below VDDA), and ENVN samples ENVP's own idle level through a 1.2 um NMOS switch with a half-width dummy, so the detector's own offsets do not reach ENVP - ENVN. At 1.08 V and -40 C that switch runs in weak inversion, so it is four times the width it needs at tt, and ref4 at taps 7 and 8 runs on two-emitter units so that it has settled when ENVN samples. In power-down ENVP and ENVN are held low. Section 3's drawn cell still carries the second detector (cells/detector_drawn.sp), so every bench of the whole core runs that detector at tap 3, and the detector benches run the third detector at all eight taps.

- The law is compressive. A full-scale tap (17.5 mV at its best frequency) and a tone 30 dB lower read the levels of the results table (detector bench, tap 1). Above about 10 dB below full scale the chain limits at tt and slow and the envelope changes little, so the envelopes mark occupancy and relative level, not power.
- The envelopes of the eight detectors at 10 dB below full scale, each at its own channel frequency, agree within the conversion spread of the results table (conversion bench), and within conversion_spread_mismatch in each of the 30 mismatch samples at tt (3.18 dB at worst, the lowest tap 80.4 mV, against 98.1 mV nominal). Each detector has its own line node and two trims, stage 1's load drop for its small-signal gain and stage 4's for the swing it limits at, set at all three corners.
- In the idle bench, each detector alone with its tap on its output resistance to VCM, an empty tap reads within 0.1 mV of zero from READY on at tt, nominal and in each of 30 mismatch samples, and at slow within 0.2 mV nominal. In the whole circuit woken by the sequencer, with no tone and 0.5 pF on every ENV pin, the empty taps read more: at slow taps 7 and 8 read 0.76 mV at READY and 0.72 mV 1.6 us later, and at tt the worst tap reads 0.24 mV (dev run of the wakeup deck with no tone at slow and tt, commit 1103635, section 3 extracted). In the idle bench at slow 4 of 30 samples read 0.60 to 1.18 mV at tap 7 or 8, where ENVN still trails ENVP at release and an offset loop still settles after it (signoff/pending lists it).
- The held reference stays within 0.5 mV of idle for at least 100 us after release at the fast corner (hold bench, hold_mv), which is the longest scan after READY that this datasheet states. Assert DET_RST again (PD high, then low) for a longer scan.
- A supply step after release moves the envelope by about 0.21 mV per mV of VDDA, because ENVN is held on a capacitor to VDDA while ENVP follows the rectifier (estimate from a short transient on the second detector in a review copy, schematic). Keep VDDA steady during a scan.
- ngspice devices are silent in transient, so no bench shows the detector's own noise. A .noise run of detector 1 and detector 8 alone at tt, each driven through its tap's output resistance, gives 38.4 and 30.9 mV rms at the rectifier's gates after release against 8.0 and 2.2 mV rms in reset. A weak-inversion rectifier model turns that into an empty-channel reading of about 4.4 mV at tap 1 and 3.1 mV at tap 8 over the held reference, and a tone reads 3 dB over it from about -30.0 and -33.4 dB below full scale. The same estimate gives 6.1 and 11.6 mV, and -30.8 and -29.6 dB, for the second detector (estimates from .noise in a review copy; the model's absolute 3 dB points sit about 2 to 3 dB above the seeded-noise transients of the second detector). This is not yet designed out, and signoff/pending lists it (detector-noise-floor).

## Supply current by block

Current from VDDA at tt (1.2 V, 27 C) with the macro awake and the detectors released, from a transient of the core with each block on its own ground return, 2.5 to 3 us after start (schematic, section 3 as its schematic netlist, dev run on the cells of 03d78ab, whose detector differs from the present one only in tap 1's loop capacitor, which draws no current). The IBIAS mirror's own 24 uA is not counted.

| block | current (uA) |
|---|---|
| bias block (reference, line loops, VCM) | 174 |
| buffer | 254 |
| section 1 | 500 |
| section 2 | 370 |
| section 3, with its drawn detector | 312 |
| section 4 | 204 |
| section 5 | 152 |
| section 6 | 113 |
| section 7 | 84 |
| section 8 | 63 |
| detector 1 (line node 4) | 71 |
| detector 2 (node 5) | 53 |
| detector 4 (node 6) | 39 |
| detector 5 (node 7) | 29 |
| detector 6 (node 7) | 29 |
| detector 7 (node 8) | 22 |
| detector 8 (node 8) | 22 |
| macro | 2490 |

A section's figure counts its tails, loads and both common-mode loops. The third detector draws 64 uA more than the second across taps 1, 2 and 4 to 8 (the second drew 201 uA there in the same measurement), because every gain stage has eight units and the rectifier four. The buffer gives up 25 uA of it (its load resistors are 12% longer), and the other 38 uA come out of the 48 uA margin that the macro had left, so 10 uA remain. Tap 3's drawn detector is the second detector, 36 uA, until section 3 is redrawn with the third. Two later changes are not in the table, which was not measured again block by block: the bias block's copy and sink of the top loop carry 8 uA in place of 2 uA (four fingers each, for matching), and ref4 at taps 7 and 8 runs on two-emitter units, 1 uA more at each. Both take the 8 uA from the 10 uA of margin; the whole macro's measured current is the active-current row of the results table.

## Section 3 layout

Section 3 with its detector, bias-line tail units and common-centroid input pairs is drawn by `layout/section3.tcl` from the kit's device generators and the kit's npn13G2 cell. It is 89,107 um² (`signoff run signoff/section.toml`), clean in the kit's DRC deck, and matches its schematic in LVS. With the schematic's 1.25 pF per side, the extracted pole came out 3.8% below the schematic's at tt (section bench, extracted against schematic), because the layout adds about 57 fF a node. The drawn capacitors are therefore 1.19 pF, which a fit of pole against capacitance puts back on the schematic's pole; the section Q on the extracted netlist is 1.43, 1.53 and 1.31 at tt, slow and fast.

![section 3 layout](section3_layout.png)

## Caveats

- While DET_RST is high, ENVP - ENVN swings by up to about 91 mV as the bias comes up, because ENVP follows the rectifier at once and ENVN follows it through the sampling switch. It is back within 0.1 mV of zero 50 ns before DET_RST falls, which is the moment that counts (wakeup bench, all three corners, fresh-clone sign-off run of 8cfe24e, read from its wakeup.txt with DET_RST's fall at 1225 ns, where the sequencer puts it).
- The tap 1 detector's input and offset-loop corners sit near 25 MHz, so a 12.5 MHz tone reads well below its level at the tap. This is the channel contrast the design wants, and it holds for the wake-up tone of 1.5 mV; at slow a stronger tone reads none (Characteristics).
