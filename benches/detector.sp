TIACS detector transfer at tap 1, fed by the buffer and section 1

.include cells/bias.sp
.include cells/buffer.sp
.include cells/section.sp
.include cells/section3.sp
.include cells/cmfb.sp
.include cells/detector.sp
.include benches/fixture.inc

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
xmirror vdda ibias ibias_mirror
vbias_en bias_en 0 {vdd}
vcmfb_en cmfb_en 0 {vdd}

* RESET, TWICE
* The first release happens with the full tone present, the second with no tone after a quiet
* half microsecond, as after a wake-up; in use DET_RST never rises while a tone is being read.
vdet_rst rst_src 0 pwl(0 {vdd} 200n {vdd} 201n 0 1.45u 0 1.451u {vdd} 1.75u {vdd} 1.751u 0)
rdet_rst rst_src det_rst 50

* TONE AT TAP 1'S BEST FREQUENCY
* Amplitude steps: full scale through the first reset, off from 0.95 us and through the second,
* 30 dB down from 2.35 us, full scale from 3.15 us. The idle level is read before the weak tone,
* 0.5 us after the second release, and each tone 0.65 us after its step or release, so the run
* costs about 3 CPU minutes. The levels are set after the .ac run.
.param full=10m weak=0.3m freq=100meg
vac sp sp_tone dc 0 ac 1
bsp sp_tone 0 v = pwl(time, 0,{full}, 0.95u,{full}, 0.951u,0, 2.35u,0, 2.351u,{weak}, 3.15u,{weak}, 3.151u,{full}, 10u,{full}) * sin(2*pi*{freq}*time)
bsn sn 0 v = -v(sp)
rsp sp inp 50
rsn sn inn 50

* BUFFER, SECTION 1 AND SECTION 2 AS LOAD
xbias ibias bias_en vb1 vb2 vb3 vb4 vb5 vb6 vb7 vb8 vcm vbp vdda 0 bias
xbuf inp inn tap0p tap0n vcm vbp bias_en vdda 0 buffer
* sections 1 and 2, sized as in the core
xs1 tap0p tap0n tap1p tap1n envp1 envn1 vb1 vb4 vcm bias_en cmfb_en det_rst vdda 0 section
+ wscale=1.00000 cap=0.91p dscale=0.41008 cfilter=0.3p ddrop1=0.55 ddrop4=0.39
xs2 tap1p tap1n tap2p tap2n envp2 envn2 vb2 vb5 vcm bias_en cmfb_en det_rst vdda 0 section
+ wscale=0.74294 cap=1.11p dscale=0.30466 cfilter=0.47p ddrop1=0.42 ddrop4=0.32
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
* The operating point has DET_RST high, so every ENVN is tied to its ENVP.
ac dec 100 10meg 1g
let tap1 = v(tap1p) - v(tap1n)
let magnitude = abs(tap1)
let dmag = deriv(magnitude)
meas ac bf1 when dmag=0 fall=1
meas ac peak1 max magnitude
let full = 17.5m / peak1
let weak = full / 31.62
set bf1 = $&bf1
set full = $&full
set weak = $&weak
echo "bf1 = $bf1"

* ONE TRANSIENT, AMPLITUDE STEPPED
alterparam full = $full
alterparam weak = $weak
alterparam freq = $bf1
reset
save tap1p tap1n envp1 envn1
tran 0.25n 3.9u
let env = v(envp1) - v(envn1)
let tap1 = v(tap1p) - v(tap1n)
wrdata detector_tones.txt env tap1
.endc
.end
