TIACS dynamic range at the 55.2 MHz tap, buffer and sections 1 to 4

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
vdet_rst det_rst 0 {vdd}

* INPUT
* One source sets the differential input, vin on each side in antiphase through 50 ohm,
* so the compression point and the input-referred noise share one reference.
vin sp 0 dc 0 ac 1 sin(0 1m 55.2meg)
einv sn 0 sp 0 -1
rsp sp inp 50
rsn sn inn 50

* FRONT OF THE CASCADE
* The cascade is unidirectional, so taps 1 to 4 are those of the whole core; section 4 loads tap 3.
xbias ibias bias_en vb1 vb2 vb3 vb4 vb5 vb6 vb7 vb8 vcm vbp vdda 0 bias
xbuf inp inn tap0p tap0n vcm vbp bias_en vdda 0 buffer
* sections 1 to 4, sized as in the core
xs1 tap0p tap0n tap1p tap1n envp1 envn1 vb1 vb4 vcm bias_en cmfb_en det_rst vdda 0 section
+ wscale=1.00000 cap=0.91p dscale=0.41008 cfilter=0.3p ddrop1=0.55 ddrop4=0.39
xs2 tap1p tap1n tap2p tap2n envp2 envn2 vb2 vb5 vcm bias_en cmfb_en det_rst vdda 0 section
+ wscale=0.74294 cap=1.11p dscale=0.30466 cfilter=0.47p ddrop1=0.42 ddrop4=0.32
xs3 tap2p tap2n tap3p tap3n envp3 envn3 vb3 vb2 vcm bias_en cmfb_en det_rst vdda 0 section3
xs4 tap3p tap3n tap4p tap4n envp4 envn4 vb4 vb6 vcm bias_en cmfb_en det_rst vdda 0 section
+ wscale=0.41008 cap=1.34p dscale=0.22635 cfilter=0.65p ddrop1=0.29 ddrop4=0.28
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
xwtap2p tap2p 0 cparasitic c=4f
xwtap2n tap2n 0 cparasitic c=4f
xwtap3p tap3p 0 cparasitic c=4f
xwtap3n tap3n 0 cparasitic c=4f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TAP 3 RESPONSE
ac dec 200 2meg 500meg
let tap3 = v(tap3p) - v(tap3n)
wrdata dynrange_ac.txt tap3
let dmag = deriv(abs(tap3))
meas ac bf3 when dmag=0 fall=1
* Control vectors belong to their plot, so the figures that later runs need are kept as variables.
let span = 15 / bf3
let tstep = 1 / bf3 / 64
set bf3 = $&bf3
set span = $&span
set tstep = $&tstep

* INPUT-REFERRED NOISE
* ngspice runs no .noise with KLU, so Sparse solves this analysis alone.
option sparse
noise v(tap3p, tap3n) vin dec 100 2meg 500meg
setplot noise1
wrdata dynrange_noise.txt inoise_spectrum

* COMPRESSION SWEEP AT BF
option klu
* Fifteen cycles a step; the tone is taken from the last ten.
set step = 0
save tap3p tap3n sp
foreach amp 0.5m 1m 2m 4m 6m 8m 11m 15m 20m 28m
  alter @vin[sin] = [ 0 $amp $bf3 ]
  tran $tstep $span 0 $tstep
  let tap3 = v(tap3p) - v(tap3n)
  let source = v(sp)
  wrdata dynrange_tran$step source tap3
  let next = $step + 1
  set step = $&next
end
.endc
.end
