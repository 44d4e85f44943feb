# Crossings

The locked corners move process, supply, temperature and passives together. To see whether a block depends on one of them alone, we run the shortest bench of each block once at four crossings that the specification's ranges allow. The runs are made outside CI by `make crossings` (benches/crossings.mk). The target writes a configuration with the four corners below to build/crossings, runs tuning, detector, dynrange, stability, idle and conversion there without mismatch samples, two corners at a time, and keeps the printout of each bench in build/crossings/BENCH.txt.

| crossing | MOS | HBT | rppd and MIM | supply | temperature |
|---|---|---|---|---|---|
| slow_high | ss | wcs | wcs | 1.32 V | -40 C |
| fast_low | ff | bcs | bcs | 1.08 V | 125 C |
| slow_bcs | ss | wcs | bcs | 1.08 V | -40 C |
| fast_wcs | ff | bcs | wcs | 1.32 V | 125 C |

slow_high and fast_low are the runs that `signoff sim signoff/tiacs.toml BENCH --corner slow --at vdd=1.32` and `--corner fast --at vdd=1.08` make. The passive crossings need corners of their own, because `--at` sets only the supply, the temperature or a `.param`, and the kit's passive corners are library sections. The HBT corner stays with the MOS process because both are transistors.

## Results

Every column is the rebuilt detector with nominal devices (no mismatch). The cascade benches (tuning, dynrange, stability) simulate section 3 as extracted from build/layout/section3.gds and the rest of the core as schematic with wire loads. The detector bench drives tap 1 through the buffer and schematic sections 1 and 2, so section 3 does not enter it.

The tuning, detector, dynrange and stability rows come from commit 93331dc, one bench a process with the target's own command and `-j 1`, three benches side by side:

    signoff sim build/crossings/crossings.toml BENCH --corner slow_high,fast_low,slow_bcs,fast_wcs -j 1 --samples 0 --out build/crossings/BENCH

dynrange at slow_bcs hit its 20-minute limit in that run, and its figure comes from the same command for slow_bcs alone (`--out build/crossings/dynrange_rerun`). The detector bench at slow_high printed no figure in that run, because its idle window opened before the envelope had settled (below), and its column comes from the same command for slow_high alone on the bench of commit 87a4d3b, with the later window and KLU as the solver. These rows predate the change that gave each detector its own line node and unit counts, which changes each detector's current and its load on the tap, and moved the tuning figures at the locked corners by under 0.6 points of ratio deviation. The idle, conversion and offset loop rows come from `make crossings CROSSING_BENCHES="idle conversion"` and `make crossings CROSSING_BENCHES=offset_loops` on the revision with that change (commit a7d6ad1 for idle and conversion, f26d20d for the offset loops, with the same cells). The idle bench there still ran the 100 us hold, which is now a bench of its own (hold) on the same netlist.

| row | figure | limit | slow_high | fast_low | slow_bcs | fast_wcs | unit |
|---|---|---|---|---|---|---|---|
| bf_ratio | tuning.ratio_dev_pct | ≤ 12 | 2.259 | 1.901 | 1.847 | 1.401 | % |
| top_bf | tuning.bf1_mhz | ≥ 75 and ≤ 125 | 102.7 | 102.2 | 110.4 | 92.80 | MHz |
| channel_grid (tt row) | tuning.grid_dev_pct | ≤ 15 | 6.661 | 4.955 | 10.39 | 11.60 | % |
| dynamic_range | dynrange.dr_db | ≥ 36 | 38.35 | 42.93 | 37.09 | 44.23 | dB |
| dynamic_range_stretch | dynrange.dr_db | ≥ 42 (stretch) | 38.35 | 42.93 | 37.09 | 44.23 | dB |
| cmfb_stability | stability.cmfb_pm_deg | ≥ 45 | 68.79 | 74.17 | 68.08 | 77.84 | deg |
| bias_stability | stability.bias_pm_deg | ≥ 45 | 55.74 | 57.03 | 49.56 | 66.05 | deg |
| section_q_low | stability.q_min | ≥ 0.707 | 1.439 | 1.214 | 1.451 | 1.208 | |
| section_q_high | stability.q_max | ≤ 3 | 1.578 | 1.345 | 1.591 | 1.337 | |
| envelope_full_scale | detector.env_full_mv | ≥ 20 | 183.6 | 197.4 | 136.6 | 256.9 | mV |
| envelope_weak_tone | detector.env_weak_mv | ≥ 1 | 21.11 | 2.007 | 5.983 | 5.322 | mV |
| envelope_reset_tone | detector.reset_tone_db | ≤ 0.5 | 0.02788 | 0.004842 | 0.004636 | 0.02848 | dB |
| envelope_idle | idle.env_idle_mv | ≤ 0.5 | 0.1660 | 0.1700 | 0.1542 | 0.1850 | mV |
| envelope_offset | idle.env_offset_mv | ≤ 0.5 | 0.1740 | 0.1704 | 0.1543 | 0.1876 | mV |
| envelope_hold (fast row) | hold.hold_mv | ≤ 0.5 | 0.1661 | 0.1820 | 0.1543 | 0.1998 | mV |
| conversion_spread | conversion.spread_db | ≤ 2 | 1.571 | 1.975 | 1.501 | 1.655 | dB |
| offset_loop_stability | offset_loops.offset_pm_deg | ≥ 45 | 56.60 | 101.8 | 69.82 | 97.36 | deg |

## Findings

- Every binding row holds. The conversion spread holds 2 dB at every crossing with little to spare at fast_low (1.97 dB, tap 5 at 97 mV against tap 7 at 77 mV). Before each detector had its own line node and unit counts it missed at all four, by up to 4.6 dB at fast_low. The stretch row of dynamic range (42 dB) is missed at the two crossings on slow devices, as at the slow corner itself.
- The detector run at slow_high first printed no figures. The envelope still moved by 20.0 uV into the idle window at 7.6 us, against a settling floor of 20 uV. After the weak tone ends at 6.3 us the envelope decays from 21.3 mV with a single time constant of about 184 ns, read from the trace, which is slower than the 150 ns of 100 kohm and 1.5 pF at typical, because the rppd sheet resistance and the MIM capacitance are both 10% high at wcs. slow_high also has the largest weak envelope of any run, and the residue left after 1.3 us grows with it. The transient now runs to 8.2 us and the idle window is 7.9 to 8.2 us, 8.7 time constants after the tone. The slow_high run of the changed bench gives 183.6 mV, 21.11 mV and 0.028 dB, and the typical corner the same figures as before to four digits.
- The lowest dynamic range is 37.09 dB at slow_bcs, 1.0 dB under the slow corner (38.11 dB in the sign-off run of e7e16f6) and 1.09 dB over 36 dB. Low-resistance, low-capacitance passives on slow devices move tap 3 up to 59.9 MHz and widen its band to 41.5 to 79.7 MHz. The noise in that band is 65.3 uV against 59.9 uV at slow_high, and the compression point falls from 7.00 to 6.60 mV. With the first detector this crossing gave 37.45 dB.
- The MIM corner moves every best frequency. top_bf spans 92.8 MHz (fast_wcs) to 110.4 MHz (slow_bcs), inside 75 to 125 MHz, and the grid deviation reaches 11.6% at fast_wcs, which only tt is held to.
- The top line loop sets bias_stability at every crossing. Its least margin is 49.6 degrees at slow_bcs, 3.8 degrees less than with the first detector and 4.6 degrees over the limit. At slow_high and fast_low it fell from 68.3 and 67.3 to 55.7 and 57.0 degrees, near the 55.5 to 58.9 degrees of the locked corners in that sign-off run. At slow_bcs the loop phase stays between 48.7 and 49.8 degrees of margin from 5 to 15 MHz around the 13.3 MHz crossover and rises only above 20 MHz (55 degrees at 29 MHz), while at slow_high it has reached 58 degrees at 15 MHz. This fits the zero of the top loop moving up with low-resistance rppd and the smaller MIM capacitor. The margin does not depend on where the crossover falls inside that band.
- Run times on a shared 8-core machine with a load average of 5 to 11: stability took 18.2, 23.5, 13.9 and 12.3 minutes (slow_high, fast_low, slow_bcs, fast_wcs), so the run at fast_wcs is now made. The detector bench took 11 to 12.3 minutes a crossing and dynrange 13.6 to 17.2 minutes. dynrange at slow_bcs ran at about 2 minutes a compression step under a load near 11 and was stopped by its 20-minute limit in its tenth step. Alone at a load near 5 it took 13.9 minutes.
- The kit leaves vmax of the r3_cmc model at its default of 9.9e9 V (r3_cmc.va, not set in the res_rppd model), so "V(i1,c) voltage is greater than specified by vmax" and its i2 twin can only come from a diverging Newton iterate. The 17 logs of this run (16 runs and the dynrange rerun) hold 44,158 of them, both kinds about equally, all inside dynamic gmin stepping, and every operating point converged. Where they appear depends on the path gmin stepping takes, not on the crossing. With the first detector they came at slow_high, slow_bcs and fast_wcs. Now fast_low has most of them, 940 for each operating point of tuning and stability (37 in a stability run), slow_bcs has 326 for each operating point of dynrange, fast_wcs 228 in all and slow_high 18. Every rppd body sits at VSS, so no converged solution comes near the limit.
- The offset loops keep at least 56.6 degrees at every crossing, least at slow_high (tap 8), 3.6 degrees under the slow corner's 60.2 degrees.
