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

## Section and CMFB

- **Low Q and DC gain in the first cut.** With alpha = 29/21 and 22 P1 units, Q was 1.21 to 1.28 and the DC gain -0.8 dB a section. Drain conductance, about 0.2 G in all and mostly at node A, was the cause. PF went to 32 units, PQ to 11 and P1 to 24.
- **No operating point with L = 0.7 um pairs.** gmin and source stepping both failed and the transient operating point ran for over 10 minutes. The cause was not found. The pairs stay at L = 0.5 um.
- **Common-mode error of 21 mV at tap 8.** The enable switch sat in the source of the CMFB diode (7 mV drop, 6.5% mirror error), and the sense and reference devices had unequal drain voltages. The switch moved to the drain side, and the sense drains are held near G by a matched diode.
- **16 mV more common-mode error from the base switch.** A 0.3 um transmission gate dropped 0.8 mV of VB, so the CMFB units ran 3% low. It is now 1 um wide.
- **105 uA at tap 1 with the CMFB off.** Nodes at VDDA turned on the sense devices, whose current ran through the reference devices into the grounded G. The sense-side diode is switched off as well.

## Bias and buffer

- **Line loops oscillated.** With current drivers at both ends of the line its level was a free integrator, and VB1 swung between 0.1 and 0.4 V. The bottom end is now held by a PMOS follower behind an NMOS level shift.
- **Top loop phase margin of 42 degrees.** Its crossover (10.8 MHz) was close to the bottom loop's (9.4 MHz). They were separated to 18 MHz and 6 MHz in the block bench. Loaded by the real sections in the core the top loop came back at 43.5 degrees. A larger top capacitor made it worse, a larger bottom one (19 pF) brought it to 48.9 degrees at tt.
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
