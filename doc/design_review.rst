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
