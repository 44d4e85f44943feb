# Design notes

Failures met while designing, each with its cause and the fix now in the design.

## Sequencer

- **State re-encoded.** Yosys turned the Gray-coded state into one-hot, 12 flops in place of 3. The state register carries `fsm_encoding = "none"`, so synthesis keeps our codes.
- **An inverter per flop.** `dfflibmap` put its own inverter on PD for every flop (13 inverters). An `opt` pass after mapping merges them.
- **Constant on the rail.** The constant-1 D input of the first synchroniser flop was wired straight to VDD. `hilomap` now maps it to `sg13g2_tiehi`.
- **write_spice output.** It dropped the `.SUBCKT` lines of the top module, and Liberty carries neither the kit's SPICE pin order nor supply pins. The build clears the top attribute, takes blackbox stubs from the kit's SPICE netlists and appends `VDD VSS`, and it fails on any element that is not a kit cell.
- **No reset at time 0 in d_cosim.** The shim sets PD before Icarus starts its processes, so a PD that was high from the start gave no edge. The state stayed X, DET_RST was low during power-down and the wake-up ran one clock late. PD reaches the flops through a combinational copy, which Icarus evaluates once at time 0. The synthesised netlist is unchanged.
- **Enables dropped too early.** A first decode turned BIAS_EN and CMFB_EN off in SETTLE and READY. Both are now held from their own state onwards, and the cosimulation bench caught the mistake.
- **Icarus warnings.** The whole kit Verilog library gives 68 "sorry: ifnone" lines. Only the `sg13g2_lgcp_1` model is extracted for the compile.

- **Unbuffered outputs.** Synthesis drove BIAS_EN from a nand2b_1 and DET_RST (eight detectors, about 0.2 pF) from an inv_1, and the decode read DET_RST, CMFB_EN and READY back from the loaded pins, while the wake-up bench had buffers that the netlist lacked. Kit buffers are now placed in the RTL, and the bench runs `sequencer_logic` and adds the same cells.
- **Net names that differ only in case.** SPICE ignores case, so an internal net `ready` would have merged with the READY pin in the written netlist. The internal net is named `envelopes_valid`.
- **Cosimulation defaults.** Icarus runs `sequencer_logic` with its own default parameters, so the counts sit in one package that both modules read.

## Section and CMFB

- **Low Q and DC gain in the first cut.** With alpha = 29/21 and 22 P1 units, Q was 1.21 to 1.28 and the DC gain -0.8 dB a section. Drain conductance, about 0.2 G in all and mostly at node A, was the cause. PF went to 32 units, PQ to 11 and P1 to 24.
- **No operating point with L = 0.7 um pairs.** gmin and source stepping both failed and the transient operating point ran for over 10 minutes. The cause was not found. The pairs stay at L = 0.5 um.
- **Common-mode error of 21 mV at tap 8.** The enable switch sat in the source of the CMFB diode (7 mV drop, 6.5% mirror error), and the sense and reference devices had unequal drain voltages. The switch moved to the drain side, and the sense drains are held near G by a matched diode.
- **16 mV more common-mode error from the base switch.** A 0.3 um transmission gate dropped 0.8 mV of VB, so the CMFB units ran 3% low. It is now 1 um wide.
- **105 uA at tap 1 with the CMFB off.** Nodes at VDDA turned on the sense devices, whose current ran through the reference devices into the grounded G. The sense-side diode is switched off as well.

## Bias and buffer

- **Line loops oscillated.** With current drivers at both ends of the line its level was a free integrator, and VB1 swung between 0.1 and 0.4 V. The bottom end is now held by a PMOS follower behind an NMOS level shift.
- **Top loop phase margin of 42 degrees.** Its crossover (10.8 MHz) was close to the bottom loop's (9.4 MHz). They were separated to 18 MHz and 6 MHz in the block bench. Loaded by the real sections in the core the top loop came back at 43.5 degrees. A larger top capacitor made it worse, a larger bottom one (19 pF) brought it to 48.9 degrees at tt.
- **Top loop phase margin of 39 degrees at slow.** Its only compensation was 0.34 pF on top_error, and the 12 to 16 MHz crossover fell where the line node and the bottom loop add phase lag. Larger capacitors, top or bottom, pushed it into the dip the bottom loop makes near 2 MHz. A 20 kohm rppd in series with the capacitor adds a zero at 23 MHz, and the margin is now 67.4, 62.7 and 67.9 degrees (tt, slow, fast) in the stability bench with the old detector.
- **rppd vmax warnings.** Every rppd of the macro warns about equally, and only inside dynamic gmin stepping. The kit leaves vmax of r3_cmc at 9.9e9 V, so only a Newton iterate that has blown up trips it. They are harmless and nothing was changed.
- **Slow VCM.** At slow VCM comes within 5 mV of its final value 1.23 us after BIAS_EN and creeps from 0.519 to 0.559 V while its gate node is steady. The cause is not found. The CMFB count is set from the common-mode settling at slow, which includes it.
- **Q0 carried 13 uA instead of 24 uA.** A single 1 um copy did not match a 12 um single-finger diode. All mirrors now use equal fingers.
- **IBIAS copy 8.6% high.** The sink had 0.6 V on its drain against 0.3 V on the diode. The diode and the sinks are self-cascoded.
- **Reference starved at slow.** Series switches at the pin left it 30 to 60 mV short of a 1.08 V supply and IBIAS fell to about 7 uA. The switches went; in power-down a transmission gate cuts the diode gate from the pin and grounds it.
- **Bottom driver too small at fast.** Its gate sat at 0 V, Q8 ran at VCE of 0.175 V and the loop gain was 7. The driver is now 80/0.2 um.
- **Slow VCM.** The detectors preset about 16 pF of coupled nodes to VCM while DET_RST is high. Fed by IBIAS/3 alone VCM took 1.3 us to rise, and the floating nodes kept the wrong level after release, so every envelope read zero. VCM is now driven by an NMOS follower from a replica of itself.
- **Buffer common-mode amplifier could not reach its operating point.** Its output must sit below its own tail. An NMOS follower now sets the input bias node.
- **Buffer noise of 39 uV with current-source loads.** Resistor loads and wider followers bring it to 24 uV in the tap 3 band.
- **Buffer leaked 9 uA in power-down at ff, 125 C.** The level shifter's gate floated high and fought the input pull-down. That gate is now pulled down as well, and each follower has a switch at its foot, so two devices are off in series.

## Detector

- **Envelope of 9 mV at full scale.** A bias resistor on every coupled node loaded the stage outputs, giving 7 dB a stage at 100 MHz. The coupled nodes now float after reset and only the input keeps a resistor.
- **Tone sampled at release.** A tone present at reset release would be stored on the floating nodes. The input is held at VCM during reset.
- **No-signal envelope of 3.8 to 11 mV.** Replica devices had another finger width than the main path. One finger and one density are used throughout.
- **No-signal envelope of -1.2 mV at tap 8.** Follower and tail rectifiers sat 14 mV apart, which put DC current through the summing resistors. Every rectifier is now a pair tail with its drains at one level.
- **Mismatch samples of the core found no operating point.** The reset switches tied both envelope capacitors to the replica tail in all eight detectors. Reset now shorts ENVP to ENVN, and the tuning and stability benches hold DET_RST high so that no coupled node floats at DC.
- **Tap 8 envelope of -94 mV in the whole circuit.** DET_RST fell 400 ns after BIAS_EN, before the bias (460 ns) and the tap 8 common mode (370 ns after CMFB_EN) had settled. The stage outputs kept moving after release and pulled the floating nodes 0.3 V low, which cut two of the rectifier pairs off. The sequencer waited 25 clocks in BIAS and 20 in CMFB, which mended tt and fast. At slow taps 6 to 8 still read -11 to -13 mV. With both counts at 30, taps 1 to 7 read 27 to 77 mV at slow but tap 8 stayed at -12 mV, and at tt and fast the envelopes had not settled within the 3.1 us run, so the counts went back to 25 and 20. The wake-up rows are open at slow. The floating nodes need a level that does not depend on every stage having settled at release.

## Detector, second design

The first detector is replaced by a DC-coupled limiting chain: an AC-coupled input, four gain stages, an offset loop around stages 2 and 3, and one rectifier pair whose tail feeds the envelope filter. ENVN samples ENVP's own idle level while DET_RST is high and holds it. These failures were met on the way, each in a dev copy of the detector bench with buffer and sections replaced by a source of the tap's output resistance.

- **27 dB of chain gain.** Three stages with 0.2 V on their loads gave a weak tone 0.13 mV of envelope at fast. The loads now drop 0.4 V, which the tails still clear at slow (VCE 0.21 V at -40 C), and a fourth stage of low gain follows the loop.
- **Series input switch.** A transmission gate at VCM barely conducts at slow (1.08 V, VCM 0.56 V), and with the input pair it made a 35 MHz pole. Reset now steers the stage 1 tail into a pair whose gates sit on DET_RST, which cuts the input pair off without a switch in the signal path.
- **Loop filter in two places.** A 1 Mohm rhigh in series after the sense loads left the load node's own pole (442 kohm and about 40 fF at tap 8) near the loop crossover, and tap 8 peaked. The capacitor now sits across the sense loads and is the one pole.
- **Two rectifier tails summed.** Stage 3's tail and the rectifier tail sit 40 mV apart, so the reset bypass carried DC current and moved the idle level by -5 to -11 mV between reset and release. ENVP now comes from the rectifier tail alone and has no DC path but that one.
- **Tap offset through a DC-coupled input.** A 6 mV offset on the tap left 23 mV at stage 3 with a loop gain of 20, and the envelope read 1.7 mV. The input is AC coupled with its corner at BF/4, so the loop sees only the chain's own offsets, which are there in reset too.
- **PMOS half of the sampling switch.** Its well junction pulled ENVN up by 14 uV/us at fast, 1.4 mV after 100 us. The switch is one NMOS.
- **Fourth stage inside the loop.** The loop peaked by 12 dB at tap 1 and tap 8 oscillated. The stage now follows the loop, with a low gain and a wide pair.
- **Tone in the sampled reference.** With the higher gain, the 40 dB of the steering let a full-scale tone present during reset put 1 to 2.5 mV into ENVN. Half-width devices from each input to the opposite output cancel the feedthrough of the cut-off pair, about 98 dB at tap 1.
- **Conversion across taps.** With detector k on its own line node the envelope at 10 dB below full scale fell from 78 mV at tap 1 to 53 mV at tap 4, because the long load resistors of the low taps carry their own capacitance. The detectors were moved to line nodes 1, 2, 2, 3, 4, 4, 5, 5, with two units in stage 4 and three units a stage in the top two detectors.
- **Power-down operating point.** Eight held references on a switch that barely conducts in power-down stopped gmin stepping and the transient fallback of the wake-up and power-down benches. Those benches now carry a 100 Gohm node shunt, as tuning and stability did.
- **Second reset after a full tone.** A bench that re-entered reset right after a full-scale tone read -4.3 mV of idle, because the chain was still recovering and a 0.15 um sampling switch had not settled in 300 ns. The switch is 0.3 um, and the bench leaves the tap quiet before the second reset (0.5 us since the bench was shortened), as a wake-up would.
- **Conversion spread after the coupling to stage 2.** The bias resistor of that coupling scales with the tap's frequency, not with the detector's current, and at the tap's frequency it loads stage 1 about as much as the stage's own load. Two detectors on one line node then differ by the 1.346 frequency step, and a tone 10 dB below full scale read 129 mV at tap 5 against 193 mV at tap 8 (tt). The spread was 3.5, 2.6 and 4.4 dB at tt, slow and fast. The line node and the unit counts of stage 1, of stages 2 and 3 and of stage 4 are now set for each detector, from a dev copy of the conversion bench at all three corners.
- **Lower line node, lower envelope at slow.** Taps 6 to 8 moved one node down with more units in stage 1 matched tap 3's small-signal gain within 1 dB at tt, but at slow their envelopes read 3.4 to 5.9 dB below tap 3's. At fast the envelope follows the chain's gain, while at slow it is capped by how far stage 4 can swing at the tap's frequency, and stage 4 on the lower node is slower. Stage 4 has its own unit count, and three units on the moved detectors restore the cap.
- **Equal conversion against the wake-up tone.** With the unit counts set for the least spread (0.72, 1.22 and 1.18 dB at tt, slow and fast), taps 6 and 7 read over tap 8 on the 12.5 MHz tone at tt and fast, in a dev copy of the conversion bench fed with the tap levels of the tuning bench. Each detector is bandwidth limited, so one that converts its own channel as well as tap 8 has more gain below that channel, and at tt the cascade puts only 2 dB between taps 7 and 8 at 12.5 MHz. Tap 8 is now left 1.4 to 1.9 dB above tap 7 at its own frequency, with three units in its stage 1 where tap 7 has three in stages 2 and 3. The spread is 1.73, 1.39 and 1.91 dB, and the same estimate puts tap 8 1.2 and 2.1 dB over tap 7 at tt and fast, against 1.2 and 2.8 dB before the change.
- **Tone's own tap at slow.** At slow tap 5 reads 176 mV, tap 7 169 mV and tap 8 162 mV on the 12.5 MHz wake-up tone (fresh-clone run of 7cb54f0), so peak_tap is 5 there. The channel grid sits 13% low at slow (tap 8 at 10.8 MHz), the cascade then puts only 0.45 dB between taps 7 and 8 and 4.4 dB between taps 6 and 8 at 12.5 MHz, and taps 5 to 8 read near the detector's limit, where each detector converts a tone below its own channel better than one at it. Three attempts on the detector of 65c6923 (doc/attempts/peak_tap_1 to 3) each made tap 8 read highest only by lifting it over the 2 dB conversion spread, or failed to. Not mended; it stays open with its figure.
- **READY margin eroded by the detector change.** With each detector's own line node the envelopes settled later at slow, and READY rose only 14 ns after the last one with 33 SETTLE clocks (fresh-clone run of f26d20d). The count is 39 clocks, set from 646 ns of settling at slow with 21% margin; READY now rises 136 ns after the last envelope at slow.

## Section 3 layout

- **Integrating nodes heavy after the first extraction.** About 200 fF each, and the pole was 15% low. Stubs crossed the capacitor column, tracks sat 0.3 um apart and the outer drain strips were not shared. The capacitors now sit beside the channel, tracks are on a 1 um pitch with empty tracks beside every integrating node, and tracks stop at their last contact. The nodes carry 57 to 64 fF and the extracted pole is 3.8% low at tt. A 1.19 pF capacitor would match the schematic; it is left at 1.25 pF, and bf_ratio holds.
- **npn bases open in LVS.** A Metal3 stub ended 0.14 um short of the base via pad. It now ends on the pad.
- **Metal2 spacing at the npn collector.** The via pad sat 0.20 um from the emitter bar. It moved up to 1.19 um above the emitter centre.
- **Narrow devices.** Widths under 0.6 um gave Metal1 notches and under-size pads. Their gate contact sits 0.40 um out, and the pads are enlarged.
- **TopVia1.** Magic emits no cut for a via5 area under 1 um, and TopMetal1 must extend 0.42 um around the cut.
- **Latch-up rule LU.b.** The detector's tracks put devices more than 20 um from the only tie. Every NMOS row has a tie above and below.
- **Long detector input wire.** The coupled detector inputs first had a 245 um trunk, 48 fF against 200 fF of coupling. The coupling capacitors now sit next to the input gates (30 fF).
- **Parameters on the drawn instance.** ngspice stops on parameters passed to a subcircuit that does not declare them, so the drawn instance carries none. They sit in a `* drawn as section ...` line under it in core.sp, which section3-check reads.

## Channel placement

A tone at any channel's best frequency, 10 dB below full scale at its own tap (5.53 mV), must read highest at that tap. We check it in two ways.

- **Placement screen.** The placement command runs the cascade's .ac from the tuning bench, takes every tap's best frequency, and runs the eight detectors of the detector fixture in five transients, one for each tone offset from two channels up to two channels down. The tone sources sit at the measured best frequencies and step through -22, -16, -13 and -10 dB (and -4 dB for the tap below the tone's own), so nothing is interpolated in frequency. Each tap's level is the tone's transfer to it over the own tap's, and its envelope is interpolated in dB from its own detector's table. The screen prints own_taps and a margin for each tone, the own envelope over the largest other within two channels.
- **Levels read from their tails.** The envelope filter settles with 200 to 250 ns, so a settled mean would need about 1 us a level. Each level is held 0.45 us and read from the means of three windows of whole tone periods at its end, extrapolated along the exponential tail. On the conversion bench's data at slow the same reading, 0.3 us after release, agreed with the settled level within 0.3%.
- **Detectors kept in every run.** Taking out the two detectors that get no tone in the outer runs made the operating point fail at tt, on one pair with a 100 Gohm node shunt and on the other without it. All eight now stay in with their sources silenced, and the shunt is needed, since without it the run at offset +2 failed at slow. With the shunt the operating point of every run converged at tt, slow and fast. The screen costs more with the idle detectors in (11 CPU minutes at slow, against 7.5 with them out).
- **Whole-core tones.** Two decks step four tones each through the core (channels 1, 3, 5 and 7, and 2, 4, 6 and 8) from an operating point with the bias and CMFB on and the detectors in reset. Each tone is set from an .ac run, and every envelope is read as a settled mean over the last 0.1 us of its tone. The tones run from the highest frequency down, so the taps above a tone hardly move between tones and the own tap rises the most. An own tap that has not finished rising reads low, which makes the margin pessimistic, by up to about 0.3 dB at tap 8.
- **B-source pwl() extrapolates.** The first cut of the tone gates ended on the falling edge. ngspice carries the last slope of a pwl() in a B source on past its last point, so every tone came back after its window, inverted and growing, the detectors limited and a run took over 30 minutes. Every gate now ends on a flat segment.

| run | own_taps | margins by tone, 1 to 8 (dB) | CPU time |
|---|---|---|---|
| placement, tt | 6 of 8 | 3.76, 0.72, 0.26, 0.19, 0.55, -0.59, -1.37, 0.68 | 11.3 min |
| placement, slow | 3 of 8 | 2.27, 0.14, -0.30, -0.99, -0.49, -0.84, -1.05, 0.08 | 11.0 min |
| placement_odd, tt | 2 of 4 | 3.92, -46.7, 1.23, -1.16 (tones 1, 3, 5, 7) | 11.2 min |
| placement_even, tt | 2 of 4 | 1.02, -0.83, -1.79, 0.49 (tones 2, 4, 6, 8) | 9.8 min |

The figures come from `signoff sim signoff/tiacs.toml BENCH --corner CORNER` of the placement branch, on the schematic with section 3 extracted and the detector of 652d575. The screen uses the schematic detector of the fixture. The whole-core figures were taken again by the final post on the data of those runs. The CPU times were taken on a shared machine and moved by up to 25% between runs of the same length (the odd deck took 9.0 minutes in an earlier run, the even deck 8.6).

- **The tap above reads highest.** At tt the screen misplaces tones 6 and 7, and at slow tones 3 to 7, each to the tap one channel up, because every detector converts a tone a channel below its own 1 to 2 dB better than its own (at slow detector 6 reads about 185 mV for tone 7 at -12.7 dB, against 165 mV for its own tone at -10 dB). The whole-core runs at tt also find taps two and three channels up as the rival (tap 2 on tone 4, tap 2 on tone 5 within 0.2 dB of tap 4), which the screen's reach of two channels only partly covers.
- **Tap 3 reads nothing in the whole core.** On its own 56.8 MHz tone at 5.47 mV, the drawn section 3's detector reads 0.8 mV, where the schematic detectors read 145 to 180 mV. In a probe of the odd deck the extracted detector's stages gained about 2 each (4 mV at stage 2's gates, 8 mV at stage 2's output, 22 mV at stage 4's), where the schematic detector of section 2 limited at 630 mV. No row runs the extracted detector at its channel, so this stands open.
- **The third detector at slow.** Its screen read 7 of 8 at tt, 3 at slow and 8 at fast (make test of fdbe4e2): at slow tones 2 to 6 read highest a tap or two up (-1.15 to -0.07 dB), because at slow every detector reaches its limit near 10 dB below full scale, its single rectifier following the limiting stage 4, and a neighbour one channel off then reads within a fraction of a dB of the own tap. Three attempts at slow (doc/attempts/placement_1 to 3): faster offset loops at every tap moved no margin by more than 0.06 dB; the rectifier's coupling corner at BF/4 found no operating point at slow and had already cost 4.8 dB of conversion spread at fast; a second rectifier pair on stage 3, weighted a third, gave 5 of 8, the best figure, and was not kept (about 14 uA, the other rows not run). A detector whose envelope keeps rising with level past stage 4's limit, a rectifier on every stage as in successive detection, is the next step.

## Benches and run time

- **Mismatch samples with no operating point.** Three or four of the 30 tuning samples (12, 24 and 30 in the sign-off runs of 7cb54f0 and 651f2dd, 10, 12, 17 and 21 before the detector's reset switches moved, 3, 10, 17 and 21 before each detector had its own bias) fail dynamic and true gmin stepping and source stepping, and ngspice's transient fallback then stops on "timestep too small" or runs into the 8-minute limit of the run. We worked sample 3 in a copy of the bench. These did not find it: KLU, reltol 1e-3, gmin 1e-10, itl1 = 1000 with 100 gmin and source steps, no direct iteration, and a transient fallback with a 2 to 5 us supply ramp (a singular matrix at the inner node of a drawn rppd segment at zero supply). A nodeset of the bias cell and the core's nets at their exact nominal levels (122 nets) found it, as did one of every net, but not one at levels rounded to 10 mV or on the taps or the bias cell alone, and a nodeset from the typical corner slowed the slow corner from 96 s to 173 s. No run has ever found an operating point in the fallback, so the tuning bench now has it off and such a sample fails after its stepping, in 90 to 130 s in a sign-off run. The row stays open with its best figure.
- **Run time.** Every analysis recomputes the operating point, about 28 s of gmin stepping for the whole core with Sparse 1.3, and the stability bench makes 37 of them. KLU takes 15 to 18 s for the same point and agrees with it to four digits on every figure of the benches we compared (tuning, stability, wake-up, detector, idle, conversion, offset loops), so every bench but tuning uses it. Tuning keeps Sparse, because KLU found the operating point of 24 of its 30 mismatch samples against 26. ngspice runs no .noise with KLU, so dynrange switches to Sparse for its noise analysis alone (`option sparse` and `option klu` in its control block), and at slow it now takes 521 s where it took 1,655 s in a sign-off run. The wake-up bench at fast took 40 minutes on Sparse: the first 0.4 us took 311 s against 135 s at tt for nearly the same number of Newton iterations (4,826 against 5,141), so each iteration of the Sparse solver cost 2.3 times as much at fast. With KLU the whole 3.6 us at fast took 637 s and gave the same figures to the last digit printed as Sparse on the same cells (wake-up 1.61353 us, CM error 13.9272 mV, tap 1 1.7187 mV). KLU had failed the power-down operating point at fast on the cells of commit 87a4d3b, before each detector had its own line node (a NaN in the npn temperature limiter, then a singular matrix in a drawn rppd of section 3); on the current cells it converges at all three corners, in the wake-up and the power-down bench. The idle bench was split from the 100 us hold, so its mismatch samples run 8.6 us each.
- **Idle window under mismatch.** With each detector's own bias, six of the 30 idle samples were still settling at 2.5 us, tap 8 falling from 75 mV at 1 us with a 0.22 us time constant. The idle window now opens at 4 us and the tap offset ramps in from 4.5 us.
- **Stage 1's offset stepped at release.** The slow settling above read up to 54 mV at READY on an empty tap under mismatch (the 30 idle samples of the fresh-clone run of 65c6923, taken from READY to the idle window). Internal nodes of tap 8's detector in a copy of sample 8 showed why: while the steering pair carried stage 1's tail in reset, stage 1's output sat at +120 mV, set by that pair's mismatch in weak inversion, and at release it stepped to -46 mV, set by the input pair. The coupling to stage 2 passed the step, stages 2 to 4 limited, and the step drained through the coupling with the load of stage 1 and the bias resistor in series with 200 fF, about 0.2 us at tap 8. A coupling corner of BF/2 in place of BF/6 left 3.1 mV in place of 8.0 mV at 1.2 us after release and cost conversion (tap 1 at fast 48 mV against 101 mV, spread 4.8 and 5.7 dB at tt and fast), because the smaller bias resistor loads stage 1. A 12 um PMOS across stage 2's input alone, with stage 1 running in reset, removed the step but isolated the sample enough at slow only at that width (reset tone 0.25 dB at slow, 0.76 dB with 6 um), and its junctions cost 0.4 dB of conversion at tap 1, over the 2 dB spread at fast. Stage 1 now runs in reset as after release; series switches cut stage 2's gates from the coupling and small hold switches tie them to their bias level, so the coupling keeps stage 1's offset in both states. In the fresh-clone sign-off run of 7cb54f0 the 30 samples read at most 0.18 mV from READY on (row envelope_idle_at_ready_mismatch), the reset tone stays within 0.03 dB and the spread within 1.97 dB, and the weak tone lost about 6% (7.30 against 7.75 mV at tt).
- **Detector bench shortened for its mismatch samples.** One run of the 8.2 us transient took 292 s of CPU at tt, so 30 samples of the weak tone would have cost about 146 minutes. The run now lasts 3.9 us and took 177 s. The idle level is read 0.5 us after the second release, before any tone, and the full tone follows the weak one, because the fall from full scale to the weak level alone took 1.5 us to settle. Each tone is read 0.65 us after its step or release, where it still sits 1.5% (tt) to 2.5% (slow) under its final level, so env_full_mv read 198.4 mV at tt and 167.1 mV at slow against 201.5 and 171.3 mV on the long run. Both full-scale cases are read at the same delay, so reset_tone_db is not biased by it. Three tone segments of 0.75 us or more at about 15 ms a time point set this length, so 30 samples still cost about 90 minutes. The step stays at 0.25 ns. With the step allowed up to 0.5 or 1 ns the weak tone read 6.46 or 3.30 mV against 7.24 mV, and at 0.125 ns it read 7.39 mV (tt, nominal).
- **Full tone read over more cycles than its samples held.** In the make test of 34c0fe5 the detector post stopped on mismatch sample 13 ("the run is shorter than the cycles asked for"): it asked for the whole cycles of the 100 ns window at the measured frequency, ten at just over 100 MHz, while the samples inside the window spanned a little less than 100 ns. measure.whole_cycles now counts the cycles over the samples' own span, for this post and the whole-core tone post, which already did so inline. Sample 13 reads 3.99 mV of weak tone.
- **Idle and hold benches start from power-down.** Both began with BIAS_EN high and an operating point in reset, where every ENVN equals its ENVP and the offset loops are already settled, so they could not show a reference sampled while the detector was still moving. They now start with BIAS_EN low and drive BIAS_EN and DET_RST through 50 ohm with 1 ns edges at the times the sequencer gives them (BIAS_EN at 145 ns, release at 1225 ns, READY at 2005 ns). A test runs rtl/sequencer.sv in Icarus with the clock and PD of the wake-up bench and compares its edges with the bench and with post.py. At slow the transient stopped on a time step too small in the bias cell's top loop 145 ns after BIAS_EN with steps of up to 10 or 20 ns, and ran with 5 ns, so the idle bench limits its step to 2 ns. A 100 Gohm node shunt also let it run, but it drained the held references (hold_mv 0.70 mV at tt against 0.17 mV). The hold bench keeps its 20 ns step, which runs at tt and fast, because its row is judged at fast alone. The 2 ns limit raised a run from about 9 s to 45 to 50 s of CPU, so the 60 samples at tt and slow cost about 50 minutes.

## Detector, third design

Under mismatch the second detector lost its conversion: in 30 samples of the conversion bench at tt the spread across the eight taps ran from 3.9 to 29 dB, and in five samples a tap read 6 mV or less. The offset loop left up to -74 mV at stage 3's output, stage 4 (gain about 6, outside the loop) carried it to -453 mV at the rectifier's gates, stage 4 clipped on one side and the rectifier followed one gate. The third detector (cells/detector.sp) couples the rectifier from stage 4, so its gates carry only the rectifier pair's own offset. Every gain stage has a tail of eight separate units on the detector's own line node, the correction range is wider, and each detector has two trims.

It first failed to land. With tap 1's loop capacitor at 0.45 pF it broke channel_contrast at slow: on the 12.5 MHz wake-up tone tap 1 read 77.9 mV against tap 8's 100.8 mV, 2.24 dB against 3 dB (wakeup bench of a fresh-clone sign-off run of 03d78ab, stopped after the wake-up runs). Tap 1's trims are set high so that the weak tone reads 1 mV over idle at fast, and with them its chain converted the tone three channels below too well at slow. The fix is a faster offset loop at tap 1 (0.3 pF). The loop is the detector's steepest high-pass below its channel, so the tone at 12.5 MHz loses more, while the own tone gains a little from the loop's phase near the crossover. On a dev copy of the detector bench at slow, with the wake-up tone at 1.34 mV on tap 1, tap 1 read 49.3 mV against 76.4 mV with 0.45 pF, and the weak tone at fast rose from 1.04 to 1.10 mV. The wakeup bench at slow gave 50.5 mV at tap 1 and a contrast of 6.0 dB, and tap 1's loop kept 65.5 degrees at slow (signoff sim of wakeup and offset_loops). These failures were met on the way, each in a dev copy of the conversion bench or of one detector.

- **Taps 5 to 8 on one line node.** With every detector on node k+3, capped at node 8, the envelopes 10 dB below full scale ran from 89 mV (tap 5) to 169 mV (tap 8) at tt, a spread of 5.6 dB, because taps 5 to 8 carried one chain for best frequencies from 30.5 down to 12.5 MHz. Taps 4 and 5 on nodes 7 and 8 were also limited by bandwidth: tap 5's envelope stayed at 90 mV whatever stage 4's swing. The nodes are now 4, 5, 6, 6, 7, 8, 8, 8.
- **Operating point at fast with KLU.** The first revision's conversion bench found no operating point at fast with KLU (gmin and source stepping failed at the rhigh nodes of the sense loads and the rectifier bias), where Sparse converged. The present detector converges with KLU at every corner.
- **Small rectifier coupling.** A coupling capacitor of 26 fF at tap 1, sized for a corner of BF/3, lost 3 dB to the gate node, whose capacitance is mostly the bias resistor's own. The capacitors are 100 fF and the corner sits far below the channel.
- **Rectifier gates on ref2.** Biased from ref2, the rectifier's gates followed that node's recovery from the enable step, which the coupling to stage 2 slows to about 0.6 us at tap 8. Woken from power-down as the sequencer wakes it, tap 8's envelope drifted from 0.7 mV at release to 26 mV at 3 us at tt. The gates now have a level of their own (ref4).
- **Empty taps after a wake-up.** Started from power-down, every empty tap must be settled when ENVN samples it, 1.08 us after BIAS_EN. In turn: ref4 as a one-unit replica of stage 4's level settled in about 0.25 us at tap 8, because the gates' coupling capacitors hang on it through megohms, and tap 8 read 12.8 mV at tt and 26.8 mV at slow; ref4 as the midpoint of stage 4's outputs through rhigh was slower still (57 mV at tap 6, tt); on two units 3.3 and 13.6 mV. The gates then settled after release through their bias resistors, about 0.3 us at tap 8 at slow, so switches now tie them to ref4 while DET_RST is high. ENVP itself came last: the rectifier's tail charges 3 pF (ENVP and, through the sampling switch, ENVN) over the last millivolts at the tail current, and with one or two units at node 8 ENVP was still 1 to 5 mV short at release at slow. The tail has four units, with a pair of 8/0.5 um that stays in weak inversion, because on a 2/0.5 um pair the weak tone at fast fell to 0.6 mV. A transmission gate in place of each PMOS gate switch read 1.0 and 3.7 mV at tt and slow, against 0.3 and 0.7 mV with the PMOS alone, and was dropped. ref4 sits 0.4 V below VDDA, not at stage 4's level, so ENVP stays low enough for the NMOS sampling switch at slow; at stage 4's level ENVN lagged ENVP by 9 mV at release at tap 8.
- **Operating point with KLU again.** With the four-unit rectifier the conversion bench found no operating point at fast with KLU, with or without a 100 Gohm node shunt. It runs on Sparse.
- **Correction pair in triode.** With rhigh sense loads, whose drop falls by a quarter at 125 C while the rppd loads' rises, the correction pair's gate sat 0.31 V above its drain at fast and the loop gain fell to 8. The sense loads are rppd and drop 0.3 V.
- **Correction range at -40 C.** Two correction units nulled only about 18 mV of stage 2's offset at slow, and stage 2's pair (sigma 7 to 13 mV) left -71 mV at stage 3 in the worst of 30 samples. The correction pair is now wider, 8 um times the node's scale and at least 1.5 um, still on two units, and stage 2's pair is at least 0.6 um2.
- **One trim cannot hold slow and fast.** A tone 10 dB below full scale limits the chain at slow and tt, where the envelope follows stage 4's swing, but not at fast, where it follows the chain's small-signal gain. With stage 4's drop as the only trim the fast envelope of tap 1 was 0.46 of its slow one and tap 8's 0.77, so no setting held 2 dB at both corners. Each detector now has two trims, stage 1's drop for the gain and stage 4's drop for the swing, fitted from a sweep of both at all three corners.
- **Rectifier coupling at BF/4.** To take the wake-up tone off tap 1 we moved the rectifier's coupling corner to BF/4 of every tap (64 kohm over bscale). Tap 1 read 69.7 mV at slow and the contrast came to 3.36 dB, but the bias resistor, through the 100 fF capacitor, loads stage 4's output at the tap's own frequency as much as stage 4's own load (59 kohm at tap 1). Stage 4's swing at fast fell from 792 to 589 mV peak to peak, tap 1's conversion fell by 3.8 dB, and the spread rose to 4.8 dB at fast and 2.4 dB at tt. The bias resistors stay at six times stage 4's load.
- **Stage 2 coupling at BF/4.** A 133 fF coupling to stage 2 at every tap (BF/4 in place of BF/6) took tap 1's wake-up reading at slow from 76.4 to 68.6 mV, but the weak tone at fast fell to 0.96 mV, through the divider with stage 2's gates. Not kept.
- **Every tail moved with the bias reference's copy devices.** In a full `make test` of the third detector (commit fdbe4e2, in a work tree, not a fresh clone), conversion sample 17 at tt read 68.9 to 88.1 mV at every tap, against 98 to 110 mV nominal, so conversion_lowest_mismatch missed its 69.6 mV by one sample. All eight taps fell together: the line's top node sat 2.6 mV low, and the conversion bench's supply current was 8.8% under nominal, with IBIAS itself only 1% low. The top loop sets I(Q0), and so every tail, by comparing a 1 by 1 um PMOS copy of Q0's current with a 0.5 by 2 um NMOS sink of IBIAS, and those two single devices carried most of the spread. Over the 30 seeds of the conversion bench's operating point (op alone, tt) the supply current varied by 3.5% rms (-8.8 to +6.7%). Copy and sink at four times the area by length and width (2 by 2 um, and 0.75 by 0.6 over 0.75 by 4 um, the width trimmed so that the nominal current stayed) gave 1.9% rms, but their ratios to the diode and the reference, which keep the old lengths, moved with the corner: in a full `make test` the top best frequency went from 97.4 to 112.7 MHz at slow and from 108.1 to 98.2 MHz at fast, and at fast the wake-up post could not read tap 3's small envelope as settled. The copy and the sink are now four fingers each of the old geometry, the fingers of the top diode and of the reference, so every ratio and I(Q0) at every corner stay as they were (the top node within 0.01 mV at tt): 2.3% rms (-4.2 to +4.7%), sample 17 at -0.1%. The branch draws 8 uA in place of 2 uA, and the loop's compensation is scaled with it (1.35 pF and 5 kohm in place of 337 fF and 20 kohm), which keeps its zero; the bias loops' worst phase margin at tt rose from 56.3 to 64.5 degrees (stability bench, make tests of fdbe4e2 and 34c0fe5).
- **Empty taps at slow under mismatch.** In the same `make test` the idle rows read up to 22.3 mV at slow (sample 22, tap 8) and 32 of the 60 samples at tt and slow read over 0.5 mV. At slow (1.08 V, -40 C) ENVP sits near 0.62 V, where the 0.3 um NMOS sampling switch is in weak inversion, and in sample 22 ENVN still trailed ENVP by 10 to 19 mV at taps 7 and 8 when DET_RST fell; ENVN had converged with a time constant of about 0.76 us. In turn: ref4 0.5 V below VDDA in place of 0.4 V, so ENVP sits 0.1 V lower, let ENVN catch up at release but left the nominal circuit at slow reading 4.4 mV, ENVP falling for 1.5 us after release at taps 7 and 8, and every slow sample read 2.7 to 19.4 mV. With ref4 back at 0.4 V, a sampling switch four times wider (1.2 um) with a half-width dummy on ENVN, driven by reset_b, caught up (ENVP - ENVN within 0.06 mV at release in the nominal run and in samples 15 and 19, the ones read) and held 0.27 mV at fast after 100 us (hold bench, fast), but taps 7 and 8 still fell 0.5 to 1.5 mV after release (slow samples 0.53 to 1.48 mV). A probe of tap 8 at slow found ref4 itself still settling, with about 0.16 us, from its 400 kohm load and the gates' coupling capacitors, which hang on it through the switches during reset: 0.23 mV high at release. The ref4 units of taps 7 and 8 now have two emitters on half the load, which halves that time constant for about 1 uA more a tap. The slow samples then read 0.04 to 0.38 mV but one, sample 4 at 0.57 mV at tap 7 (signoff sim of idle, slow, 30 samples), whose offset loop was still settling at release (stage 3's outputs 44 mV apart, the loop filter still moving by 50 mV over 2 us); doc/attempts/idle_mismatch_1 to 3 record the three steps. Those runs had the first try at the bias cell's copy and sink, which ran every current about 16% high at slow; with the final bias cell the fresh-clone run of 8cfe24e reads 0.12 mV nominal at slow, and 4 of the 30 slow samples over 0.5 mV (samples 15, 17, 28 and 29, 0.53 to 1.12 mV, 0.60 to 1.18 mV from READY on, at tap 7 or 8). In sample 17 ENVN still trailed ENVP by 0.34 mV at tap 7 when DET_RST fell. Every tt sample reads at most 0.09 mV.
- **Whole-core operating point at slow with KLU.** With the third detector both whole-core tone decks stopped at slow after gmin and source stepping (the bias cell's top loop diverging), so placement_odd_tones and placement_even_tones had no figure at slow. Sparse finds the same point in a copy of the odd deck, and tones.inc now sets it for both decks.
