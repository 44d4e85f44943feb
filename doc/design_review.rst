Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the plan. Each
finding below is a failing case worked on the plan as it then stood, with the fix now in the design and
the run that covers it. Runs are the benches of ``signoff/tiacs.toml`` unless named otherwise. A second
reading of the plan added findings 15 and 16.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Capacitors sized for ideal weak inversion put BF1 at 66 MHz (tt) and 62 MHz (slow), under the
       75 MHz floor, because PSP gives gm U_T/I of 0.69 to 0.79 and the devices add about 0.4 pF a side.
     - serious
     - Capacitance of every position fitted from a transistor .ac of the cascade at tt.
     - tuning at every corner (top_bf, channel_grid)
   * - 2
     - One device width over an 8:1 current range leaves tap 8 pairs in triode at ff, 125 C
       (VDS = VGS of 32 to 65 mV), so section 8 Q falls to 0.69.
     - serious
     - One current density in every pair (W in proportion to the tail), VGS at least 5 U_T at ff, 125 C.
     - stability (q_min) and tuning (bf_ratio) at fast
   * - 3
     - With L = 0.3 um each drain costs gds/gm of about 0.06: Q is 1.08 instead of 1.41 and DC gain
       falls 6.4 dB by tap 8.
     - serious
     - Pair L of 0.5 um, longer loads, alpha and a P1 trim from the simulated node conductance.
     - stability (per-section Q and DC gain)
   * - 4
     - A 16 dB gain stage ahead of a two-follower maximum is square law at tap levels: a full-scale tap
       gives 0.45 mV of envelope.
     - serious
     - A rectifier that works at millivolt level (finding 15 shows 16 dB of gain is not enough).
     - detector bench (envelope_full_scale, envelope_weak_tone)
   * - 5
     - A flop held in reset draws about 1 uA at 50 MHz at ff, 125 C; ten flops and a clock buffer
       break the 10 uA power-down limit on their own.
     - serious
     - sg13g2_lgcp_1 at the CLK input, enabled by PD low, ahead of every flop.
     - powerdown (synthesised sequencer, clock running at the pin)
   * - 6
     - rppd corners move the line drop by 9%, graded gm/I adds 7.6% at fast, and 24 units leave
       only 24% of seeds with 30 samples inside 12%.
     - serious
     - Drop of U_T ln 8 between reference diodes Q0 and Q8 split by seven equal segments, constant
       density, 21 or more units per tail, line current 40 times the base current.
     - tuning (bf_ratio at every corner, bf_ratio_mismatch with 30 samples), stability (bias_pm_deg)
   * - 7
     - About 900 npn units make the whole-circuit wake-up take 22 minutes a corner, and self-heating
       stalls at -40 C from zero current.
     - serious
     - selft=0 on every tail unit, circuit faults aimed at the short benches.
     - wakeup completing at slow within the CI time recorded in the README; the wake-up takes
       about 10 minutes a corner on one thread
   * - 8
     - A shunt from IBIAS to VSS keeps 31.8 uA flowing at 125 C in power-down.
     - serious
     - IBIAS pulled up to VDDA in power-down so a PMOS-mirror reference stops; the benches model it.
     - powerdown, which counts the mirror
   * - 9
     - Fixed counts put READY at 840 ns while the last tap settles at 0.85 to 1.1 us at slow.
     - moderate
     - SETTLE of at least 30 clocks, set from the slow corner.
     - wakeup (ready_valid) at every corner
   * - 10
     - Read against a 3 us end value, a late crossing appears early; an unfiltered ENVN drifts;
       a failed .meas keeps its old value.
     - moderate
     - Final value as the mean of the last 0.5 us with a 1% drift check, ENVN with the same RC and
       reset, a missing crossing fails the bench.
     - wakeup, and tests/test_measure.py
   * - 11
     - One load preset against an 8:1 range of tails sends the nodes to a rail that depends on tap and
       corner during BIAS.
     - moderate
     - Load gates held at VSS while CMFB_EN is low, so every node starts at VDDA.
     - wakeup (startup, cm_err_mv) at every corner
   * - 12
     - VDDD at 1.08 V with VDDA at 1.32 V leaves enable PMOS devices 0.24 V on.
     - moderate
     - VDDA and VDDD are one supply on two pins, within 30 mV (datasheet).
     - not yet run: crossing run outside CI
   * - 13
     - With no power-on reset and PD low during the ramp, the state flops may start in READY or an
       unused code.
     - moderate
     - Unused codes go to OFF, outputs decoded from the state, PD high during the ramp (datasheet).
     - not yet built: sequencer test from every state code
   * - 14
     - With one CMFB bias for every tap the integrator pole falls about 9 times to tap 8, where the
       margin is likely lowest.
     - moderate
     - Each CMFB tail sits on its own tap's base line, so the loop scales with the node; all 16 loops
       are measured.
     - stability (cmfb_pm_deg, every loop printed)
   * - 15
     - Even after 16 dB of gain the rectifier law U_T ln cosh(v/2nU_T) gives about 14 mV for a full-scale
       tap and 0.02 mV for a tone 30 dB lower, so weak channels read empty.
     - serious
     - Successive-detection rectifier: three AC-coupled limiting stages, the pair tails of the later
       stages summed as rectifiers.
     - detector bench at every corner (envelope_full_scale, envelope_weak_tone); the weak tone
       still misses at fast and is listed as pending
   * - 16
     - Offsets of about 2 mV a section add to 5.7 mV rms at tap 8 and are rectified as signal, so an
       empty channel reads as occupied.
     - serious
     - Gain stages AC coupled, the coupled nodes preset to VCM while DET_RST is high.
     - detector bench (envelope_idle, envelope_offset with about 6 mV of offset injected at the tap);
       a whole-core mismatch run with no input is not built yet and is listed as pending

Review of the first cut
-----------------------

The first cut on transistors was read against the specification and the plan, and its benches,
copies of them and the README gave the failing cases below. Figures are schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Three mismatch seeds of buffer, sections 1 and 2 and detector 1 gave an idle envelope of 6.1,
       -3.1 and 12.4 mV at tt and up to 15.7 mV at fast, because the stored offsets missed the
       rectifier pair and its replica.
     - serious
     - ENVN samples ENVP's own idle level while DET_RST is high and holds it.
     - idle bench (envelope_idle at every corner, envelope_idle_mismatch with 30 samples at tt)
   * - R2
     - Floating coupled nodes stored a wrong level at slow (taps 6 to 8 at -10 to -11 mV), and 6 of
       30 whole-core mismatch samples found no operating point.
     - serious
     - No coupled node floats: every coupling has a bias resistor, the offset loop is continuous, and
       only ENVN is held after release.
     - wakeup at slow, tuning (bf_ratio_mismatch, 30 samples)
   * - R3
     - On the 12.5 MHz tone at tt tap 8 read 113 mV and tap 7 144 mV although tap 8 has 2.7 dB more
       gain there; the low taps' load resistors carry their own capacitance.
     - serious
     - Detector current falls by less than the section's (line nodes 1, 2, 2, 3, 4, 4, 5, 5), so the
       low taps' resistors stay short.
     - conversion (conversion_spread at every corner), wakeup (peak_tap)
   * - R4
     - A tone 30 dB below full scale gave 0.64 mV at fast, 0.21 mV of it idle level.
     - serious
     - Four gain stages ahead of one rectifier pair; the weak tone is measured over the idle level.
     - detector bench (envelope_weak_tone at every corner)
   * - R5
     - The top line loop had 39.4 degrees at slow.
     - serious
     - A zero in the top loop's compensation.
     - stability (bias_stability)
   * - R6
     - Measurement code passed failing circuits: the first unity crossing only, the last sample of
       the common mode, a power-down mean with no settling check, a drift gate on slope, READY's
       first rise.
     - serious
     - Each mended with a test that fails on the old code.
     - tests/test_measure.py
   * - R7
     - The synthesised sequencer drove the core from a nand2b_1 and an inv_1 and read its loaded
       outputs back, while the wake-up bench had buffers the netlist lacked.
     - moderate
     - Kit buffers placed in the RTL, the decode reads unbuffered nets, the bench uses the same cells.
     - tests/test_sequencer.py, wakeup
   * - R8
     - ``make`` in a fresh clone with an empty HOME ran 15 minutes and then failed on matplotlib.
     - moderate
     - ``make`` and ``make test`` install pinned packages into build/python first.
     - .ci/run in a fresh clone
   * - R9
     - About 500 rppd vmax warnings at the crossings.
     - moderate
     - See doc/crossings.md.
     - ``make crossings``, outside CI

Second round on the plan
------------------------

Before the detector was rebuilt, its revision of the plan was reviewed by one reviewer with only
the specification and the plan, by hand calculation from the first cut's netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Through 75 kohm and 2 pF the envelope RC is 176 ns at slow, so a reference sampled with the
       first cut's counts is 3 to 31 mV off, and 8 tau pushes READY past 2 us.
     - serious
     - A tenth of the envelope resistor is switched in during reset, ENVP and ENVN start from a low
       power-down level, and the sampling switch is small.
     - idle, wakeup at every corner
   * - D2
     - A 1 um shunt at the detector input passes a 100 MHz tap at -9 dB into the sample, so a
       full-scale tap reads 15 dB low.
     - serious
     - In reset, series switches cut stage 2's gates from the coupling and hold switches tie them to
       their bias level; stage 1 runs in reset as after release. (The first fix steered stage 1's
       tail into a pair on DET_RST, which stepped stage 1's offset at release; see L1 below.)
     - detector (envelope_reset_tone)
   * - D3
     - Megohm bias resistors on the low taps' signal nodes are mostly capacitance.
     - serious
     - The offset loop hangs on its own sense pair; couplings use 200 fF so their resistors stay
       under 500 kohm.
     - conversion (conversion_spread)
   * - D4
     - Equal conversion gain needs equal node capacitance, which the load resistors' own capacitance
       breaks at tap 8.
     - serious
     - Each detector has its own line node and unit counts for stage 1, stages 2 and 3, and stage 4
       (cells/core.sp), set from its envelope at tt, slow and fast.
     - conversion (conversion_spread)
   * - D5
     - Four 2 us transients at 0.1 ns take 46 minutes a mismatch sample.
     - serious
     - The mismatch row runs the idle bench: eight detectors, no tone, a 20 ns maximum step.
     - CI wall time in the README

Review of the rebuilt detector
------------------------------

The rebuilt detector was then reviewed by a reviewer with no part in its design, working concrete
cases with short simulations of a copy. Its findings and what became of each:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Idle bench with 3 mismatch samples: -107 to +52 mV at tt. In reset the steering pair carried
       stage 1's tail, so the offset left by the loop differed between the sample and the run.
     - serious
     - Stage 1 AC coupled to stage 2 and the loop moved after the coupling, so the loop and every
       stage it sees run alike in reset and after release. All 30 samples then read at most 0.18 mV.
     - idle (envelope_idle_mismatch, 30 samples)
   * - N2
     - From power-down ENVN starts near 1.15 V and the NMOS sampling switch and the 1.2 uA rectifier
       tail could not bring it down within reset: -319 to -594 mV at READY (tt).
     - serious
     - In power-down the rectifier drains are cut and its tail held at VSS, so ENVP and ENVN start
       low and the follower pulls them up; the switch is 0.3 um.
     - wakeup at every corner (wake_us, contrast_db, peak_tap)
   * - N3
     - Estimated from .noise: stage 4 carries 57 mV rms in reset and 112 mV rms after release, which
       the rectifier would turn into about 16 to 18 mV of idle level that the sample misses.
     - serious
     - Not mended. Transient benches are noiseless, so no row sees it.
     - listed in signoff/pending (detector-noise-floor)
   * - N4
     - The offset loop has 31.7 degrees at slow at tap 8, and no bench shows it.
     - moderate
     - The loop no longer includes stage 2 and has lower gain. Its worst margin is 73.5, 60.1 and
       99.4 degrees at tt, slow and fast, each at tap 8 (fresh-clone sign-off run of 7cb54f0).
     - offset_loops (offset_loop_stability) at every corner
   * - N5
     - The steering pair sat in triode at fast (VDS 38 mV) and cut the loop gain in reset.
     - moderate
     - The loop no longer passes through stage 1, and the steering pair is gone.
     - idle (envelope_idle_mismatch)
   * - N6
     - A 10 mV supply step after the sample moved the envelope by 2.1 mV.
     - moderate
     - Not mended; the datasheet states it.
     - listed in signoff/pending (envelope-supply)
   * - N7
     - The idle bench's offset window caught the step response of the 6 mV offset.
     - moderate
     - The offset ramps in over 1 us and the windows moved later.
     - idle

Found later in the sign-off runs
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Under mismatch an empty tap read up to 75 mV 0.7 us after release and 54 mV at READY, and
       took about 1.7 us to come within 1 mV (idle bench, 30 samples at tt). Stage 1's output stepped at
       release from the offset of the steering pair to that of the input pair (+120 to -46 mV in
       sample 8), the coupling passed the step, and the chain limited.
     - serious
     - Stage 1 runs in reset too; series and hold switches at stage 2's gates isolate the sample.
       The 30 samples then read at most 0.18 mV from READY on.
     - idle (envelope_idle_at_ready and envelope_idle_at_ready_mismatch, 30 samples), from READY
       to the idle window


Third detector
--------------

The second detector held every nominal row but lost its conversion under mismatch, and a tone often
read highest one tap up. The faults found on it, the fourth review round on the plan (R1 to R5) and an
independent review of the proposed revision (R6 to R11, worked by hand and with short runs of one
detector beside the bias cell) are below, with what became of each. Figures are schematic. The fixes
are built into the third detector. Its first state broke channel_contrast at slow (C4), which a faster
offset loop at tap 1 mended (see the design notes, "Detector, third design"). Section 3's drawn cell
still carries the second detector, so the whole-core rows run it at tap 3.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - In 30 samples of the conversion bench at tt the spread across the taps ran from 3.9 to 29 dB,
       and five samples had a tap at 6 mV or less. The loop left -74 mV at stage 3 in sample 30,
       stage 4 carried it to -453 mV at the rectifier's gates and clipped on one side.
     - serious
     - The rectifier is coupled from stage 4 and biased from a replica of stage 4's level, so its
       gates carry only the rectifier pair's own offset. Gain-stage tails of eight separate units.
     - conversion (conversion_spread_mismatch, conversion_lowest_mismatch, 30 samples at tt)
   * - C2
     - Tones 10 dB below full scale at 55.2, 47.6 and 22.6 MHz read highest one tap up (whole core
       at tt). Each detector converted a tone below its channel better than one at it, and near full
       scale the limiting law flattened the cascade's 2.2 to 3.4 dB.
     - serious
     - Not mended in this revision. Flat conversion across the channel needs stages well above
       the tap's frequency, which the current budget does not give (see doc/notes.md). Three
       attempts at slow (doc/attempts/placement_1 to 3) gave at best 5 of 8, with a second
       rectifier pair on stage 3 that was not kept.
     - placement (placement_screen) at every corner, placement_odd and placement_even at tt and
       slow; listed in signoff/pending
   * - C3
     - With seeded noise sized from .noise an empty channel read about 7 mV at tap 1 and 11 mV at tap
       8 at tt, and a tone read 3 dB over it from about -33 dB below full scale.
     - serious
     - Not designed out. The revision does not add to it (R9).
     - listed in signoff/pending (detector-noise-floor)
   * - C4
     - On the 12.5 MHz wake-up tone at slow tap 1 read 77.9 mV against tap 8's 100.8 mV, a contrast
       of 2.24 dB. Tap 1's trims, set for the weak tone at fast, also raised its conversion of a tone
       three channels below.
     - serious
     - Tap 1's loop capacitor cut from 0.45 to 0.3 pF, so the offset loop's high-pass takes more of
       the low tone. Tap 1 reads 50.5 mV and the contrast is 6.0 dB at slow, and the weak tone at
       fast rises to 1.10 mV.
     - wakeup (channel_contrast) at every corner; detector (envelope_weak_tone); offset_loops
   * - C5
     - In a full make test of the third detector, conversion sample 17 at tt read 68.9 to 88.1 mV at
       every tap against 98 to 110 mV nominal (limit 69.6 mV). Every tail sat about 9% low: the
       bias cell's top loop compares a 1 by 1 um PMOS copy of Q0's current with a 0.5 by 2 um NMOS
       sink of IBIAS, and those two devices set I(Q0) to 3.5% rms over 30 samples.
     - serious
     - Copy and sink of four fingers each, the fingers of the top diode and of the reference, so
       I(Q0) keeps its value at every corner: 2.3% rms, sample 17 within 0.1% of nominal. 6 uA more,
       and the loop's compensation scaled with the copy's gm.
     - conversion (conversion_lowest_mismatch, conversion_spread_mismatch, 30 samples at tt)
   * - C6
     - In the same make test the idle rows read up to 22.3 mV at slow and 32 of the 60 samples at
       tt and slow over 0.5 mV. At 1.08 V and -40 C the 0.3 um NMOS sampling switch runs in weak
       inversion at ENVP's level, and ENVN still trailed ENVP by 10 to 19 mV at release.
     - serious
     - A 1.2 um sampling switch with a half-width dummy on ENVN, and two-emitter ref4 units at taps 7
       and 8, whose ref4 was still settling at release. Slow samples 0.04 to 0.38 mV but one (0.57
       mV, an offset loop still settling at release). Three steps in doc/attempts/idle_mismatch_1 to 3.
     - idle (envelope_idle_mismatch, envelope_idle_at_ready_mismatch at tt and slow); hold at fast
   * - R1
     - The loop leaves the sense offset plus stage 2's offset times gm2/(gm_c A_s), about 3.5 at tap 3.
     - serious
     - The rectifier's coupling removes the loop's residual from its gates, so the loop need only
       keep stages 3 and 4 out of clipping. The correction pair is wider, on two units, and the
       sense gain is about 3, so the factor is below 1. A factor of 10 with the chain's gain inside
       the loop would need a filter pole of a few kHz at tap 8 to keep the corner near BF/4.
     - conversion under 30 samples; offset_loops (offset_loop_stability) at every corner
   * - R2
     - 2 dB in each of 30 samples can't pass with two or three units a tail.
     - serious
     - Eight units a gain-stage tail; 2 dB at the corners and 4 dB in each sample.
     - conversion_spread and conversion_spread_mismatch
   * - R3
     - The loop could not settle before the sample when woken from power-down.
     - serious
     - The idle benches start from power-down with BIAS_EN and DET_RST timed as the sequencer
       drives them, at tt and slow.
     - idle (envelope_idle_mismatch, envelope_idle_at_ready_mismatch at tt and slow)
   * - R4
     - The differenced input does not fix misplacement and costs a ninth section.
     - moderate
     - Not used.
     - placement rows
   * - R5
     - Placement on transistors at every corner would take 96 CPU minutes.
     - moderate
     - A command bench screens placement at every corner from the cascade's .ac and the detectors'
       conversion; whole-core transients of four tones a bench run at tt and slow.
     - placement, placement_odd, placement_even and the CI wall time in the README
   * - R6
     - With taps 5 to 8 on line node 8 the envelopes at 10 dB below full scale ran from 90.6 to
       169.1 mV at tt (5.4 dB), because one chain served best frequencies from 30.5 to 12.5 MHz.
     - serious
     - Line nodes 4, 5, 6, 6, 7, 8, 8, 8, and two trims a detector (stage 1's drop for the gain, stage
       4's drop for the swing) fitted at all three corners.
     - conversion (conversion_spread) at every corner
   * - R7
     - A channel 5 tone read highest at tap 4 at tt; taps 1 to 6 converted the channel below by 1.0
       to 1.7 dB better than their own (1.9 to 2.8 dB at slow).
     - serious
     - Not mended in this revision, as C2.
     - placement rows; listed in signoff/pending
   * - R8
     - Biased from ref2, which the enable step on the coupling to stage 2 pulls low and which
       recovers in about 0.6 us at tap 8, the rectifier's gates carried that recovery past the
       release, and tap 8's envelope rose from 0.7 to 26 mV by 3 us after a wake-up from power-down.
     - serious
     - The rectifier's gates have a level of their own (ref4, 0.4 V below VDDA on two units), switches
       tie them to it while DET_RST is high, and the rectifier's tail has four units, so ENVP has
       settled when ENVN samples it.
     - idle from power-down at tt and slow, 30 samples each
   * - R9
     - In reset the sample is taken with stage 2's gates held, so it misses the noise of stage 1 and
       the input bias resistors, which reaches the rectifier after release (0.22 mV rms at the input
       against the weak tone's 0.39 mV rms at tap 1, tt).
     - serious
     - Not mended; it predates the revision, which has less noise at the rectifier's gates than the
       second detector.
     - listed in signoff/pending (detector-noise-floor)
   * - R10
     - Two correction units nulled about 18 mV of stage 2's offset at -40 C, and with rhigh sense
       loads the correction pair ran in triode at fast (loop gain 8.4).
     - moderate
     - A wider correction pair on two units, a stage 2 pair of at least 0.6 um2 at L = 0.2 um, rppd sense loads
       dropping 0.3 V.
     - offset_loops at every corner; conversion and idle under 30 samples
   * - R11
     - The rectifier coupling lost 1.9 to 4.5 dB at fast (26 fF against a gate node of about 10 fF,
       and rhigh's spread), and the weak tone at fast fell to about 1.1 mV.
     - moderate
     - 100 fF coupling capacitors, about ten times the gate node; the corner sits far below every
       channel at both rhigh corners. Tap 1's gain trims are set for the weak tone at fast.
     - detector (envelope_weak_tone) at every corner
