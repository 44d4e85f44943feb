TIACS detector transfer at tap 1, fed by the buffer and section 1

.include cells/bias.sp
.include cells/buffer.sp
.include cells/section.sp
.include cells/cmfb.sp
.include cells/detector.sp
.include benches/fixture.inc

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
xmirror vdda ibias ibias_mirror
vbias_en bias_en 0 {vdd}
vcmfb_en cmfb_en 0 {vdd}
vdet_rst rst_src 0 pulse(1.2 0 100n 1n 1n 10u 20u)
rdet_rst rst_src det_rst 50

* INPUT
vin sp 0 dc 0 ac 1 sin(0 0 100meg)
einv sn 0 sp 0 -1
rsp sp inp 50
rsn sn inn 50

* OFFSET INJECTION
* A differential current into tap 1 sets a DC offset there, about what eight sections add up to.
ioffp 0 tap1p dc 0
ioffn tap1n 0 dc 0

* BUFFER, SECTION 1 AND SECTION 2 AS LOAD
xbias ibias bias_en vb1 vb2 vb3 vb4 vb5 vb6 vb7 vb8 vcm vbp vdda 0 bias
xbuf inp inn tap0p tap0n vcm vbp bias_en vdda 0 buffer
* sections 1 and 2, sized as in the core
SECTIONS
cenvp envp 0 0.5p
cenvn envn 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tap1p tap1n envp envn

* FULL SCALE AT THE TAP
ac dec 100 10meg 1g
let tap1 = v(tap1p) - v(tap1n)
let dmag = deriv(abs(tap1))
meas ac bf1 when dmag=0 fall=1
meas ac peak1 max mag(tap1)
let full = 17.5m / peak1
let weak = full / 31.62

* ENVELOPES
alter @vin[sin] = [ 0 $&full $&bf1 ]
tran 0.1n 1.3u
let env = v(envp) - v(envn)
let tap1 = v(tap1p) - v(tap1n)
wrdata detector_full.txt env tap1

alter @vin[sin] = [ 0 $&weak $&bf1 ]
tran 0.1n 1.3u
let env = v(envp) - v(envn)
let tap1 = v(tap1p) - v(tap1n)
wrdata detector_weak.txt env tap1

alter @vin[sin] = [ 0 0 $&bf1 ]
tran 0.1n 1.3u
let env = v(envp) - v(envn)
let tap1 = v(tap1p) - v(tap1n)
wrdata detector_idle.txt env tap1

alter ioffp dc=10u
alter ioffn dc=10u
tran 0.1n 1.3u
let env = v(envp) - v(envn)
let tap1 = v(tap1p) - v(tap1n)
wrdata detector_offset.txt env tap1
.endc
.end
