# Crossings

The locked corners move process, supply, temperature and passives together. To see whether a block depends on one of them alone, we run the shortest bench of each block once at four crossings that the specification's ranges allow. The runs are made outside CI by `make crossings` (benches/crossings.mk). The target writes a configuration with the four corners below to build/crossings, runs tuning, dynrange, stability, idle and conversion there without mismatch samples, two corners at a time, and keeps the printout of each bench in build/crossings/BENCH.txt.

| crossing | MOS | HBT | rppd and MIM | supply | temperature |
|---|---|---|---|---|---|
| slow_high | ss | wcs | wcs | 1.32 V | -40 C |
| fast_low | ff | bcs | bcs | 1.08 V | 125 C |
| slow_bcs | ss | wcs | bcs | 1.08 V | -40 C |
| fast_wcs | ff | bcs | wcs | 1.32 V | 125 C |

slow_high and fast_low are the runs that `signoff sim signoff/tiacs.toml BENCH --corner slow --at vdd=1.32` and `--corner fast --at vdd=1.08` make. The passive crossings need corners of their own, because `--at` sets only the supply, the temperature or a `.param`, and the kit's passive corners are library sections. The HBT corner stays with the MOS process because both are transistors.

## Results

Schematic with wire loads, nominal devices (no mismatch). Tuning, dynrange, stability and the detector bench ran on the first detector, before section 3 was drawn. The idle and conversion rows come from `make crossings CROSSING_BENCHES="idle conversion"` on the rebuilt detector, on the revision that gave each detector its own unit counts. A dash marks a run that was not made.

| row | figure | limit | slow_high | fast_low | slow_bcs | fast_wcs | unit |
|---|---|---|---|---|---|---|---|
| bf_ratio | tuning.ratio_dev_pct | ≤ 12 | 1.595 | 2.607 | 1.287 | 0.642 | % |
| top_bf | tuning.bf1_mhz | ≥ 75 and ≤ 125 | 97.00 | 99.48 | 109.3 | 90.38 | MHz |
| channel_grid (tt row) | tuning.grid_dev_pct | ≤ 15 | 6.989 | 4.614 | 9.287 | 10.10 | % |
| dynamic_range | dynrange.dr_db | ≥ 36 | 38.04 | 42.50 | 37.45 | 43.63 | dB |
| dynamic_range_stretch | dynrange.dr_db | ≥ 42 (stretch) | 38.04 | 42.50 | 37.45 | 43.63 | dB |
| cmfb_stability | stability.cmfb_pm_deg | ≥ 45 | 71.07 | 75.77 | 65.44 | - | deg |
| bias_stability | stability.bias_pm_deg | ≥ 45 | 68.29 | 67.28 | 53.38 | - | deg |
| section_q_low | stability.q_min | ≥ 0.707 | 1.608 | 1.363 | 1.467 | - | |
| section_q_high | stability.q_max | ≤ 3 | 1.653 | 1.450 | 1.602 | - | |
| envelope_full_scale (first detector) | detector.env_full_mv | ≥ 20 | - | 84.98 | - | - | mV |
| envelope_idle | idle.env_idle_mv | ≤ 0.5 | 0.1660 | 0.1700 | 0.1542 | 0.1850 | mV |
| envelope_offset | idle.env_offset_mv | ≤ 0.5 | 0.1740 | 0.1704 | 0.1543 | 0.1876 | mV |
| envelope_hold (fast row) | idle.hold_mv | ≤ 0.5 | 0.1661 | 0.1820 | 0.1543 | 0.1998 | mV |
| conversion_spread | conversion.spread_db | ≤ 2 | 1.571 | 1.975 | 1.501 | 1.655 | dB |

## Findings

- Every binding row holds at the crossings that were run. The only row missed is the stretch row of dynamic range (42 dB) at the two crossings on slow devices, as at the slow corner itself.
- The lowest dynamic range is 37.45 dB at slow_bcs, 1.2 dB under the slow corner (38.61 dB). Low-resistance, low-capacitance passives on slow devices move tap 3 up to 59.7 MHz and widen its band. The noise in that band is 65.9 uV against 55.7 uV at slow_high, while the compression point stays near 7 mV. The margin over 36 dB is 1.45 dB.
- The MIM corner moves every best frequency. top_bf spans 90.4 MHz (fast_wcs) to 109.3 MHz (slow_bcs), inside 75 to 125 MHz, and the grid deviation reaches 10.1%, which only tt is held to.
- Both line loops keep at least 67 degrees at the two supply crossings, so the zero in the top loop works at 1.08 V and at 1.32 V. The top loop has its least margin at slow_bcs, 53.4 degrees, because the low-resistance rppd and the smaller MIM capacitor move its zero up to about 30 MHz. Its phase stays between 52 and 55 degrees from 5 to 50 MHz around the 14 MHz crossover, so the margin is not sensitive to where the crossover falls.
- The rebuilt detector's idle level, offset case and hold stay under 0.2 mV at every crossing. Its conversion spread holds 2 dB at every crossing with little to spare at fast_low (1.97 dB, tap 5 at 97 mV against tap 7 at 77 mV). Before each detector had its own unit counts it missed at all four, by up to 4.6 dB at fast_low. The detector bench itself, with its tone cases, has not been run at the crossings on the rebuilt detector.
- The stability bench took 23 minutes at slow_high, close to the 30-minute limit of a run, and the slow corner took 15 minutes in the same conditions. Its run at fast_wcs was stopped unfinished and is still to be made.
- The logs at slow_high, slow_bcs and fast_wcs hold hundreds to thousands of rppd warnings, "V(i2,c) voltage is greater than specified by vmax". The kit leaves vmax of the r3_cmc model at its default of 9.9e9 V, so only a diverging Newton iterate can set it off. Every warning falls inside dynamic gmin stepping, before the operating point converges, and every rppd body sits at VSS in the solution.
