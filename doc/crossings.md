# Crossings

The locked corners move process, supply, temperature and passives together. To see whether a block depends on one of them alone, we run the shortest bench of each block once at four crossings that the specification's ranges allow. The runs are made outside CI by `make crossings` (benches/crossings.mk). The target writes a configuration with the four corners below to build/crossings, runs tuning, detector, dynrange, stability, offset_loops, idle and conversion there (`CROSSING_BENCHES` chooses others, such as hold) without mismatch samples, two corners at a time by default, and keeps the printout of each bench in build/crossings/BENCH.txt.

| crossing | MOS | HBT | rppd and MIM | supply | temperature |
|---|---|---|---|---|---|
| slow_high | ss | wcs | wcs | 1.32 V | -40 C |
| fast_low | ff | bcs | bcs | 1.08 V | 125 C |
| slow_bcs | ss | wcs | bcs | 1.08 V | -40 C |
| fast_wcs | ff | bcs | wcs | 1.32 V | 125 C |

slow_high and fast_low are the runs that `signoff sim signoff/tiacs.toml BENCH --corner slow --at vdd=1.32` and `--corner fast --at vdd=1.08` make. The passive crossings need corners of their own, because `--at` sets only the supply, the temperature or a `.param`, and the kit's passive corners are library sections. The HBT corner stays with the MOS process because both are transistors.

The figures below come from the second detector (now cells/detector_drawn.sp). The third detector has not been run at the crossings yet.

## Results

Every column is the current detector, with series and hold switches at stage 2's gates, with nominal devices (no mismatch). The cascade benches (tuning, dynrange, stability) simulate section 3 as extracted from build/layout/section3.gds and the rest of the core as schematic with wire loads. The detector bench drives tap 1 through the buffer and schematic sections 1 and 2, so section 3 does not enter it.

Every row comes from one revision (commit 987c87d, the cells of the sign-off run of 7cb54f0), made by two targets side by side, four corners at a time:

    make crossings CROSSING_BENCHES="stability detector idle hold" CROSSING_JOBS=4
    make crossings CROSSING_BENCHES="dynrange tuning offset_loops conversion" CROSSING_JOBS=4

| row | figure | limit | slow_high | fast_low | slow_bcs | fast_wcs | unit |
|---|---|---|---|---|---|---|---|
| bf_ratio | tuning.ratio_dev_pct | ≤ 12 | 1.878 | 2.468 | 1.910 | 1.426 | % |
| top_bf | tuning.bf1_mhz | ≥ 75 and ≤ 125 | 102.7 | 102.2 | 110.4 | 92.82 | MHz |
| channel_grid (tt row) | tuning.grid_dev_pct | ≤ 15 | 5.658 | 5.044 | 10.46 | 10.53 | % |
| dynamic_range | dynrange.dr_db | ≥ 36 | 38.31 | 42.90 | 37.06 | 44.20 | dB |
| dynamic_range_stretch | dynrange.dr_db | ≥ 42 (stretch) | 38.31 | 42.90 | 37.06 | 44.20 | dB |
| cmfb_stability | stability.cmfb_pm_deg | ≥ 45 | 69.08 | 73.45 | 67.39 | 77.72 | deg |
| bias_stability | stability.bias_pm_deg | ≥ 45 | 55.47 | 56.91 | 49.32 | 66.08 | deg |
| section_q_low | stability.q_min | ≥ 0.707 | 1.443 | 1.213 | 1.446 | 1.212 | |
| section_q_high | stability.q_max | ≤ 3 | 1.580 | 1.348 | 1.594 | 1.339 | |
| envelope_full_scale | detector.env_full_mv | ≥ 20 | 183.3 | 195.4 | 136.3 | 255.3 | mV |
| envelope_weak_tone | detector.env_weak_mv | ≥ 1 | 20.04 | 1.888 | 5.611 | 5.051 | mV |
| envelope_reset_tone | detector.reset_tone_db | ≤ 0.5 | 0.02784 | 0.004853 | 0.004719 | 0.02841 | dB |
| envelope_idle | idle.env_idle_mv | ≤ 0.5 | 0.1659 | 0.1694 | 0.1525 | 0.1851 | mV |
| envelope_idle_at_ready | idle.env_ready_mv | ≤ 0.5 | 0.1659 | 0.1693 | 0.1525 | 0.1851 | mV |
| envelope_offset | idle.env_offset_mv | ≤ 0.5 | 0.1739 | 0.1698 | 0.1527 | 0.1878 | mV |
| envelope_hold (fast row) | hold.hold_mv | ≤ 0.5 | 0.1661 | 0.1812 | 0.1526 | 0.1997 | mV |
| conversion_spread | conversion.spread_db | ≤ 2 | 1.582 | 1.988 | 1.525 | 1.671 | dB |
| offset_loop_stability | offset_loops.offset_pm_deg | ≥ 45 | 56.57 | 101.8 | 69.79 | 97.35 | deg |

## Findings

- Every binding row holds. The conversion spread holds 2 dB at every crossing with little to spare at fast_low (1.99 dB, tap 5 at 95.8 mV against tap 7 at 76.2 mV). Before each detector had its own line node and unit counts it missed at all four, by up to 4.6 dB at fast_low. The stretch row of dynamic range (42 dB) is missed at the two crossings on slow devices, as at the slow corner itself.
- The weak tone is lowest at fast_low, 1.89 mV over the idle level against the 1 mV row. With stage 1 cut off in reset (the previous detector) it gave 2.01 mV there; the series switches at stage 2's gates take about 6% of the weak envelope, as at the locked corners.
- The detector bench's idle window opens 1.6 us after the weak tone ends, 8.7 time constants of the envelope at slow_high (184 ns, read from the trace of an earlier run), the slowest crossing: with rppd sheet resistance and MIM capacitance both 10% high at wcs, 100 kohm and 1.5 pF give more than the 150 ns of typical. An earlier window 1.3 us after the tone printed no figure at slow_high, because the envelope still moved by 20.0 uV against a settling floor of 20 uV.
- The lowest dynamic range is 37.06 dB at slow_bcs, 1.0 dB under the slow corner (38.07 dB in the sign-off run of 7cb54f0) and 1.06 dB over 36 dB. Low-resistance, low-capacitance passives on slow devices move tap 3 up to 59.9 MHz and widen its band to 41.5 to 80.0 MHz. The noise in that band is 65.5 uV against 60.0 uV at slow_high, and the compression point falls from 6.99 to 6.60 mV.
- The MIM corner moves every best frequency. top_bf spans 92.8 MHz (fast_wcs) to 110.4 MHz (slow_bcs), inside 75 to 125 MHz, and the grid deviation reaches 10.5% at fast_wcs and slow_bcs, which only tt is held to.
- The top line loop sets bias_stability at every crossing. Its least margin is 49.3 degrees at slow_bcs, 4.3 degrees over the limit; at slow_high and fast_low it is 55.5 and 56.9 degrees, near the 55.2 to 58.8 degrees of the locked corners. At slow_bcs the loop phase stays within about a degree of its margin from 5 to 15 MHz around the crossover and rises only above 20 MHz, which fits the zero of the top loop moving up with low-resistance rppd and the smaller MIM capacitor (read from the loop's trace in an earlier run of these crossings, with the previous detector, whose margin there was 49.6 degrees).
- The offset loops keep at least 56.6 degrees at every crossing, least at slow_high (tap 8), 3.55 degrees under the slow corner's 60.12 degrees.
- Run times, each bench four corners at once beside another target's four: stability took 8.3 to 12.9 minutes a crossing, the detector bench 9.2 to 9.9, dynrange 7.4 to 9.6, conversion 2.3 to 2.6, hold about 1, offset_loops under 1, and tuning and idle under 35 seconds. The slowest, stability at slow_high, is under its 20-minute limit.
- The kit leaves vmax of the r3_cmc model at its default of 9.9e9 V (r3_cmc.va, not set in the res_rppd model), so "V(i1,c) voltage is greater than specified by vmax" and its i2 twin can only come from a diverging Newton iterate. The 32 logs of these runs hold 65,211 of them, every one inside an operating-point search: 56,395 in dynamic gmin stepping and 8,816 in the first Newton iterations of a KLU operating point (offset_loops at slow_bcs and fast_wcs, idle and hold at fast_low and fast_wcs, detector at fast_wcs). None comes after an operating point has converged, and every operating point converged. Every rppd body sits at VSS, so no converged solution comes near the limit.
