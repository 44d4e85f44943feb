TIACS tuning, tap responses of the core at every tap

.include cells/core.sp
.include cells/bias.sp
.include cells/buffer.sp
.include cells/section.sp
.include cells/section3.sp
.include cells/cmfb.sp
.include cells/detector.sp
.include benches/fixture.inc

* A 100 Gohm shunt on every node lets most mismatch samples find their operating point. It is
* far below the conductance of any node here.
.option rshunt=1e11
* Sparse 1.3 and not KLU here: with KLU 24 of the 30 mismatch samples found their operating
* point, with Sparse 26.
.option sparse

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
xmirror vdda ibias ibias_mirror

* CONTROLS, MACRO AWAKE
* The detectors stay in reset: released, their coupled nodes have no DC path and the operating
* point of a mismatch sample fails.
vbias_en bias_en 0 {vdd}
vcmfb_en cmfb_en 0 {vdd}
vdet_rst det_rst 0 {vdd}

* INPUT, 50 OHM A SIDE
vinp sp 0 dc 0 ac 0.5
vinn sn 0 dc 0 ac -0.5
rsp sp inp 50
rsn sn inn 50

* DEVICE UNDER TEST
xcore inp inn ibias bias_en cmfb_en det_rst
+ envp1 envn1 envp2 envn2 envp3 envn3 envp4 envn4 envp5 envn5 envp6 envn6 envp7 envn7 envp8 envn8
+ vdda 0 core
xload envp1 envn1 envp2 envn2 envp3 envn3 envp4 envn4 envp5 envn5 envp6 envn6 envp7 envn7 envp8 envn8 0 envelope_loads

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* No transient fallback. It has never found an operating point where gmin and source stepping
* failed, and ran such a sample into the time limit.
optran 1 1 1 0 1u 0
save xcore.tap1p xcore.tap1n xcore.tap2p xcore.tap2n xcore.tap3p xcore.tap3n xcore.tap4p xcore.tap4n
+ xcore.tap5p xcore.tap5n xcore.tap6p xcore.tap6n xcore.tap7p xcore.tap7n xcore.tap8p xcore.tap8n
ac dec 100 2meg 500meg
let tap1 = v(xcore.tap1p) - v(xcore.tap1n)
let tap2 = v(xcore.tap2p) - v(xcore.tap2n)
let tap3 = v(xcore.tap3p) - v(xcore.tap3n)
let tap4 = v(xcore.tap4p) - v(xcore.tap4n)
let tap5 = v(xcore.tap5p) - v(xcore.tap5n)
let tap6 = v(xcore.tap6p) - v(xcore.tap6n)
let tap7 = v(xcore.tap7p) - v(xcore.tap7n)
let tap8 = v(xcore.tap8p) - v(xcore.tap8n)
wrdata tuning.txt tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
.endc
.end
