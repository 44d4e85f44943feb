TIACS section 3 as drawn, its pole Q between sections 2 and 4

.include cells/bias.sp
.include cells/section.sp
.include cells/cmfb.sp
.include cells/detector.sp
.include cells/section3.sp
.include benches/fixture.inc

* A 100 Gohm shunt on every node gives ENVN a DC level while its sampling switch is open.
* Without it the operating point at slow fails.
.option rshunt=1e11

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
xmirror vdda ibias ibias_mirror
xbias ibias bias_en vb1 vb2 vb3 vb4 vb5 vb6 vb7 vb8 vcm vbp vdda 0 bias

* CONTROLS, MACRO AWAKE, DETECTORS RELEASED
vbias_en bias_en 0 {vdd}
vcmfb_en cmfb_en 0 {vdd}
vdet_rst det_rst 0 0

* DRIVE OF SECTION 2
* An ideal differential source on VCM stands in for tap 1, so section 2 sees its own common mode.
vdrive drive 0 dc 0 ac 1
etap1p tap1p vcm drive 0 0.5
etap1n tap1n vcm drive 0 -0.5

* SECTIONS 2 TO 4
xs2 tap1p tap1n tap2p tap2n envp2 envn2 vb2 vb2 vcm bias_en cmfb_en det_rst vdda 0 section
+ wscale=0.74294 cap=1.11p dscale=0.74294 cfilter=0.25p dunits=3
xs3 tap2p tap2n tap3p tap3n envp3 envn3 vb3 vb2 vcm bias_en cmfb_en det_rst vdda 0 section3
xs4 tap3p tap3n tap4p tap4n envp4 envn4 vb4 vb3 vcm bias_en cmfb_en det_rst vdda 0 section
+ wscale=0.41008 cap=1.34p dscale=0.55196 cfilter=0.34p dunits=2

* CASCADE WIRES AND PIN LOADS
xwtap2p tap2p 0 cparasitic c=4f
xwtap2n tap2n 0 cparasitic c=4f
xwtap3p tap3p 0 cparasitic c=4f
xwtap3n tap3n 0 cparasitic c=4f
cenvp2 envp2 0 0.5p
cenvn2 envn2 0 0.5p
cenvp3 envp3 0 0.5p
cenvn3 envn3 0 0.5p
cenvp4 envp4 0 0.5p
cenvn4 envn4 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 100k 1g
let tap2 = v(tap2p) - v(tap2n)
let tap3 = v(tap3p) - v(tap3n)
wrdata section.txt tap2 tap3
.endc
.end
