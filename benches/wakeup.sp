TIACS wake-up, whole circuit from PD release on a 12.5 MHz tone

.include cells/tiacs.sp
.include cells/core.sp
.include cells/bias.sp
.include cells/buffer.sp
.include cells/section.sp
.include cells/section3.sp
.include cells/cmfb.sp
.include cells/detector.sp
.include benches/sequencer_cosim.inc
.include benches/fixture.inc

* SEQUENCER VIEW
* The sequencer runs as its SystemVerilog in Icarus, behind bridges and kit buffers, to keep the
* run short; the powerdown bench simulates its synthesised netlist on kit transistors.
.subckt sequencer CLK PD BIAS_EN CMFB_EN DET_RST READY VDD VSS
xcosim CLK PD BIAS_EN CMFB_EN DET_RST READY VDD VSS sequencer_cosim
.ends sequencer

* A 100 Gohm shunt on every node lets the power-down operating point converge. In power-down
* every detector's held reference hangs on a switch that barely conducts, and eight of them stop
* gmin stepping. The shunt moves a held level by under 10 uV in these runs.
.option rshunt=1e11

* SUPPLIES
* VDDD and the IBIAS mirror are metered apart; all sit on one supply.
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vmirror vmirror 0 {vdd}
xmirror vmirror ibias_src ibias_mirror
vibias ibias_src ibias 0

* CLOCK AND POWER-DOWN, 50 OHM SOURCES
vclk clk_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 9.8n 20n)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rpd pd_src pd 50

* INPUT TONE, 1.5 MV DIFFERENTIAL
* Tap 8 sees about 4.5 mV, 12 dB below full scale, where the envelope law still separates the
* taps; 5 mV put taps 4 to 8 into the limiting range, all near 125 mV.
vin sp 0 dc 0 sin(0 0.75m 12.5meg)
einv sn 0 sp 0 -1
rsp sp inp 50
rsn sn inn 50

* DEVICE UNDER TEST
xdut inp inn ibias clk pd ready
+ envp1 envn1 envp2 envn2 envp3 envn3 envp4 envn4 envp5 envn5 envp6 envn6 envp7 envn7 envp8 envn8
+ vdda vddd 0 tiacs
cready ready 0 0.5p
xload envp1 envn1 envp2 envn2 envp3 envn3 envp4 envn4 envp5 envn5 envp6 envn6 envp7 envn7 envp8 envn8 0 envelope_loads

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdda pd ready envp1 envn1 envp2 envn2 envp3 envn3 envp4 envn4 envp5 envn5 envp6 envn6 envp7 envn7 envp8 envn8
+ i(vdda) i(vddd) i(vibias) xdut.xcore.vcm
+ xdut.xcore.xs1.ap xdut.xcore.xs1.an xdut.xcore.xs2.ap xdut.xcore.xs2.an
+ xdut.xcore.xs3.ap xdut.xcore.xs3.an xdut.xcore.xs4.ap xdut.xcore.xs4.an
+ xdut.xcore.xs5.ap xdut.xcore.xs5.an xdut.xcore.xs6.ap xdut.xcore.xs6.an
+ xdut.xcore.xs7.ap xdut.xcore.xs7.an xdut.xcore.xs8.ap xdut.xcore.xs8.an
+ xdut.xcore.tap1p xdut.xcore.tap1n xdut.xcore.tap2p xdut.xcore.tap2n
+ xdut.xcore.tap3p xdut.xcore.tap3n xdut.xcore.tap4p xdut.xcore.tap4n
+ xdut.xcore.tap5p xdut.xcore.tap5n xdut.xcore.tap6p xdut.xcore.tap6n
+ xdut.xcore.tap7p xdut.xcore.tap7n xdut.xcore.tap8p xdut.xcore.tap8n
tran 0.5n 3.6u 0 0.5n

* ENVELOPES AND READY
let env1 = v(envp1) - v(envn1)
let env2 = v(envp2) - v(envn2)
let env3 = v(envp3) - v(envn3)
let env4 = v(envp4) - v(envn4)
let env5 = v(envp5) - v(envn5)
let env6 = v(envp6) - v(envn6)
let env7 = v(envp7) - v(envn7)
let env8 = v(envp8) - v(envn8)
let pd = v(pd) / v(vdda)
let ready = v(ready) / v(vdda)
wrdata wakeup.txt pd ready env1 env2 env3 env4 env5 env6 env7 env8

* COMMON MODE OF EVERY INTEGRATOR NODE PAIR
let vcm = v(xdut.xcore.vcm)
let cm1a = (v(xdut.xcore.xs1.ap) + v(xdut.xcore.xs1.an)) / 2
let cm2a = (v(xdut.xcore.xs2.ap) + v(xdut.xcore.xs2.an)) / 2
let cm3a = (v(xdut.xcore.xs3.ap) + v(xdut.xcore.xs3.an)) / 2
let cm4a = (v(xdut.xcore.xs4.ap) + v(xdut.xcore.xs4.an)) / 2
let cm5a = (v(xdut.xcore.xs5.ap) + v(xdut.xcore.xs5.an)) / 2
let cm6a = (v(xdut.xcore.xs6.ap) + v(xdut.xcore.xs6.an)) / 2
let cm7a = (v(xdut.xcore.xs7.ap) + v(xdut.xcore.xs7.an)) / 2
let cm8a = (v(xdut.xcore.xs8.ap) + v(xdut.xcore.xs8.an)) / 2
let cm1b = (v(xdut.xcore.tap1p) + v(xdut.xcore.tap1n)) / 2
let cm2b = (v(xdut.xcore.tap2p) + v(xdut.xcore.tap2n)) / 2
let cm3b = (v(xdut.xcore.tap3p) + v(xdut.xcore.tap3n)) / 2
let cm4b = (v(xdut.xcore.tap4p) + v(xdut.xcore.tap4n)) / 2
let cm5b = (v(xdut.xcore.tap5p) + v(xdut.xcore.tap5n)) / 2
let cm6b = (v(xdut.xcore.tap6p) + v(xdut.xcore.tap6n)) / 2
let cm7b = (v(xdut.xcore.tap7p) + v(xdut.xcore.tap7n)) / 2
let cm8b = (v(xdut.xcore.tap8p) + v(xdut.xcore.tap8n)) / 2
wrdata wakeup_end.txt vcm cm1a cm2a cm3a cm4a cm5a cm6a cm7a cm8a cm1b cm2b cm3b cm4b cm5b cm6b cm7b cm8b

* SUPPLY CURRENT, BOTH PINS AND THE IBIAS MIRROR
let current = -i(vdda) - i(vddd) + i(vibias)
wrdata wakeup_supply.txt current
.endc
.end
