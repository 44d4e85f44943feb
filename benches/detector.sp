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
vdet_rst rst_src 0 pulse({vdd} 0 100n 1n 1n 10u 20u)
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
xs1 tap0p tap0n tap1p tap1n envp1 envn1 vb1 vcm cmfb_en det_rst vdda 0 section wscale=1.00000 cap=0.91p
xs2 tap1p tap1n tap2p tap2n envp2 envn2 vb2 vcm cmfb_en det_rst vdda 0 section wscale=0.74294 cap=1.11p
* wire loads as in the core
xwvb1 vb1 0 cparasitic c=8f
xwvb2 vb2 0 cparasitic c=8f
xwvb3 vb3 0 cparasitic c=8f
xwvb4 vb4 0 cparasitic c=8f
xwvb5 vb5 0 cparasitic c=8f
xwvb6 vb6 0 cparasitic c=8f
xwvb7 vb7 0 cparasitic c=8f
xwvb8 vb8 0 cparasitic c=8f
xwvcm vcm 0 cparasitic c=60f
xwvbp vbp 0 cparasitic c=10f
xwtap0p tap0p 0 cparasitic c=4f
xwtap0n tap0n 0 cparasitic c=4f
xwtap1p tap1p 0 cparasitic c=4f
xwtap1n tap1n 0 cparasitic c=4f
cenvp1 envp1 0 0.5p
cenvn1 envn1 0 0.5p
cenvp2 envp2 0 0.5p
cenvn2 envn2 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames


* FULL SCALE AT THE TAP
ac dec 100 10meg 1g
let tap1 = v(tap1p) - v(tap1n)
let magnitude = abs(tap1)
let dmag = deriv(magnitude)
meas ac bf1 when dmag=0 fall=1
meas ac peak1 max magnitude
let full = 17.5m / peak1
let weak = full / 31.62
* Control vectors belong to their plot, so the figures that later runs need are kept as variables.
set bf1 = $&bf1
set full = $&full
set weak = $&weak

* ENVELOPES
save tap1p tap1n envp1 envn1
alter @vin[sin] = [ 0 $full $bf1 ]
tran 0.1n 1.3u
let env = v(envp1) - v(envn1)
let tap1 = v(tap1p) - v(tap1n)
wrdata detector_full.txt env tap1

alter @vin[sin] = [ 0 $weak $bf1 ]
tran 0.1n 1.3u
let env = v(envp1) - v(envn1)
let tap1 = v(tap1p) - v(tap1n)
wrdata detector_weak.txt env tap1

alter @vin[sin] = [ 0 0 $bf1 ]
tran 0.1n 1.3u
let env = v(envp1) - v(envn1)
let tap1 = v(tap1p) - v(tap1n)
wrdata detector_idle.txt env tap1

alter ioffp dc=10u
alter ioffn dc=10u
tran 0.1n 1.3u
let env = v(envp1) - v(envn1)
let tap1 = v(tap1p) - v(tap1n)
wrdata detector_offset.txt env tap1
.endc
.end
