TIACS conversion gain of all eight detectors, each at its own channel frequency

.include cells/bias.sp
.include cells/detector.sp
.include benches/fixture.inc

* Sparse and not KLU here: with KLU gmin and source stepping failed at fast, with or without a
* 100 Gohm node shunt.
.option sparse

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
xmirror vdda ibias ibias_mirror
vbias_en bias_en 0 {vdd}
xbias ibias bias_en vb1 vb2 vb3 vb4 vb5 vb6 vb7 vb8 vcm vbp vdda 0 bias
xwvcm vcm 0 cparasitic c=60f
xwvb1 vb1 0 cparasitic c=8f
xwvb2 vb2 0 cparasitic c=8f
xwvb3 vb3 0 cparasitic c=8f
xwvb4 vb4 0 cparasitic c=8f
xwvb5 vb5 0 cparasitic c=8f
xwvb6 vb6 0 cparasitic c=8f
xwvb7 vb7 0 cparasitic c=8f
xwvb8 vb8 0 cparasitic c=8f

* RESET
vdet_rst rst_src 0 pwl(0 {vdd} 300n {vdd} 301n 0)
rdet_rst rst_src det_rst 50

* TONES
* 5.53 mV differential at every tap, 10 dB below full scale, at the channel frequency of
* that tap, through the tap's output resistance.
vtone1p tone1p vcm sin(0 2.766m 100.000meg)
vtone1n tone1n vcm sin(0 -2.766m 100.000meg)
vtone2p tone2p vcm sin(0 2.766m 74.294meg)
vtone2n tone2n vcm sin(0 -2.766m 74.294meg)
vtone3p tone3p vcm sin(0 2.766m 55.196meg)
vtone3n tone3n vcm sin(0 -2.766m 55.196meg)
vtone4p tone4p vcm sin(0 2.766m 41.008meg)
vtone4n tone4n vcm sin(0 -2.766m 41.008meg)
vtone5p tone5p vcm sin(0 2.766m 30.466meg)
vtone5n tone5n vcm sin(0 -2.766m 30.466meg)
vtone6p tone6p vcm sin(0 2.766m 22.635meg)
vtone6n tone6n vcm sin(0 -2.766m 22.635meg)
vtone7p tone7p vcm sin(0 2.766m 16.816meg)
vtone7n tone7n vcm sin(0 -2.766m 16.816meg)
vtone8p tone8p vcm sin(0 2.766m 12.494meg)
vtone8n tone8n vcm sin(0 -2.766m 12.494meg)
rsrc1p tone1p tap1p 1.00k
rsrc1n tone1n tap1n 1.00k
xdet1 tap1p tap1n envp1 envn1 vb4 vcm bias_en det_rst vdda 0 detector wscale=0.41008 bscale=1.00000 cfilter=0.3p drop1=0.55 drop4=0.39
rsrc2p tone2p tap2p 1.35k
rsrc2n tone2n tap2n 1.35k
xdet2 tap2p tap2n envp2 envn2 vb5 vcm bias_en det_rst vdda 0 detector wscale=0.30466 bscale=0.74294 cfilter=0.47p drop1=0.42 drop4=0.32
rsrc3p tone3p tap3p 1.81k
rsrc3n tone3n tap3n 1.81k
xdet3 tap3p tap3n envp3 envn3 vb6 vcm bias_en det_rst vdda 0 detector wscale=0.22635 bscale=0.55196 cfilter=0.5p drop1=0.39 drop4=0.33
rsrc4p tone4p tap4p 2.44k
rsrc4n tone4n tap4n 2.44k
xdet4 tap4p tap4n envp4 envn4 vb6 vcm bias_en det_rst vdda 0 detector wscale=0.22635 bscale=0.41008 cfilter=0.65p drop1=0.29 drop4=0.28
rsrc5p tone5p tap5p 3.28k
rsrc5n tone5n tap5n 3.28k
xdet5 tap5p tap5n envp5 envn5 vb7 vcm bias_en det_rst vdda 0 detector wscale=0.16816 bscale=0.30466 cfilter=0.68p drop1=0.25 drop4=0.30
rsrc6p tone6p tap6p 4.42k
rsrc6n tone6n tap6n 4.42k
xdet6 tap6p tap6n envp6 envn6 vb7 vcm bias_en det_rst vdda 0 detector wscale=0.16816 bscale=0.22635 cfilter=1.3p drop1=0.25 drop4=0.27
rsrc7p tone7p tap7p 5.95k
rsrc7n tone7n tap7n 5.95k
xdet7 tap7p tap7n envp7 envn7 vb8 vcm bias_en det_rst vdda 0 detector wscale=0.12494 bscale=0.16816 cfilter=1.0p drop1=0.25 drop4=0.29
rsrc8p tone8p tap8p 8.00k
rsrc8n tone8n tap8n 8.00k
xdet8 tap8p tap8n envp8 envn8 vb8 vcm bias_en det_rst vdda 0 detector wscale=0.12494 bscale=0.12494 cfilter=1.3p drop1=0.25 drop4=0.28
xload envp1 envn1 envp2 envn2 envp3 envn3 envp4 envn4 envp5 envn5 envp6 envn6 envp7 envn7 envp8 envn8 0 envelope_loads

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save envp1 envn1 envp2 envn2 envp3 envn3 envp4 envn4 envp5 envn5 envp6 envn6 envp7 envn7 envp8 envn8
tran 0.25n 2u
let env1 = v(envp1) - v(envn1)
let env2 = v(envp2) - v(envn2)
let env3 = v(envp3) - v(envn3)
let env4 = v(envp4) - v(envn4)
let env5 = v(envp5) - v(envn5)
let env6 = v(envp6) - v(envn6)
let env7 = v(envp7) - v(envn7)
let env8 = v(envp8) - v(envn8)
wrdata conversion.txt env1 env2 env3 env4 env5 env6 env7 env8
.endc
.end
