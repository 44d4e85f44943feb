TIACS dynamic range at the 55.2 MHz tap, buffer and sections 1 to 4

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
vdet_rst det_rst 0 0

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
SECTIONS

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tap3p tap3n sp

* TAP 3 RESPONSE
ac dec 200 2meg 500meg
let tap3 = v(tap3p) - v(tap3n)
wrdata dynrange_ac.txt tap3
let dmag = deriv(abs(tap3))
meas ac bf3 when dmag=0 fall=1

* INPUT-REFERRED NOISE
noise v(tap3p, tap3n) vin dec 100 2meg 500meg
setplot noise1
wrdata dynrange_noise.txt inoise_spectrum

* COMPRESSION SWEEP AT BF
* Fifteen cycles a step; the tone is taken from the last ten.
let step = 0
let span = 15 / bf3
let tstep = 1 / bf3 / 64
foreach amp 0.5m 1m 2m 4m 6m 8m 11m 15m 20m 28m
  alter @vin[sin] = [ 0 $amp $&bf3 ]
  tran $&tstep $&span 0 $&tstep
  let tap3 = v(tap3p) - v(tap3n)
  let source = v(sp)
  wrdata dynrange_tran$&step source tap3
  let step = step + 1
end
.endc
.end
