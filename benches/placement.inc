* A 100 Gohm shunt on every node, as in the tuning bench. Without it the operating point of the
* run at offset +2 failed at slow, in the bias line, with every detector in.
.option rshunt=1e11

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

* TONES AND DETECTORS
* Node amp carries the peak amplitude of each side, stepped by benches/placement.py, which also
* sets freq1 to freq8 and silences the sources of detectors that get no tone in a run. Those
* detectors stay in, because with two of them taken out the operating point failed at tt, with
* or without the shunt, depending on which two.
btone1p tone1p vcm v = v(amp) * sin(2*pi*{freq1}*time)
btone1n tone1n vcm v = -v(amp) * sin(2*pi*{freq1}*time)
rsrc1p tone1p tap1p 1.00k
rsrc1n tone1n tap1n 1.00k
xdet1 tap1p tap1n envp1 envn1 vb4 vcm bias_en det_rst vdda 0 detector wscale=0.41008 bscale=1.00000 cfilter=0.3p drop1=0.55 drop4=0.39
cenvp1 envp1 0 0.5p
cenvn1 envn1 0 0.5p

btone2p tone2p vcm v = v(amp) * sin(2*pi*{freq2}*time)
btone2n tone2n vcm v = -v(amp) * sin(2*pi*{freq2}*time)
rsrc2p tone2p tap2p 1.35k
rsrc2n tone2n tap2n 1.35k
xdet2 tap2p tap2n envp2 envn2 vb5 vcm bias_en det_rst vdda 0 detector wscale=0.30466 bscale=0.74294 cfilter=0.47p drop1=0.42 drop4=0.32
cenvp2 envp2 0 0.5p
cenvn2 envn2 0 0.5p

btone3p tone3p vcm v = v(amp) * sin(2*pi*{freq3}*time)
btone3n tone3n vcm v = -v(amp) * sin(2*pi*{freq3}*time)
rsrc3p tone3p tap3p 1.81k
rsrc3n tone3n tap3n 1.81k
xdet3 tap3p tap3n envp3 envn3 vb6 vcm bias_en det_rst vdda 0 detector wscale=0.22635 bscale=0.55196 cfilter=0.5p drop1=0.39 drop4=0.33
cenvp3 envp3 0 0.5p
cenvn3 envn3 0 0.5p

btone4p tone4p vcm v = v(amp) * sin(2*pi*{freq4}*time)
btone4n tone4n vcm v = -v(amp) * sin(2*pi*{freq4}*time)
rsrc4p tone4p tap4p 2.44k
rsrc4n tone4n tap4n 2.44k
xdet4 tap4p tap4n envp4 envn4 vb6 vcm bias_en det_rst vdda 0 detector wscale=0.22635 bscale=0.41008 cfilter=0.65p drop1=0.29 drop4=0.28
cenvp4 envp4 0 0.5p
cenvn4 envn4 0 0.5p

btone5p tone5p vcm v = v(amp) * sin(2*pi*{freq5}*time)
btone5n tone5n vcm v = -v(amp) * sin(2*pi*{freq5}*time)
rsrc5p tone5p tap5p 3.28k
rsrc5n tone5n tap5n 3.28k
xdet5 tap5p tap5n envp5 envn5 vb7 vcm bias_en det_rst vdda 0 detector wscale=0.16816 bscale=0.30466 cfilter=0.68p drop1=0.25 drop4=0.30
cenvp5 envp5 0 0.5p
cenvn5 envn5 0 0.5p

btone6p tone6p vcm v = v(amp) * sin(2*pi*{freq6}*time)
btone6n tone6n vcm v = -v(amp) * sin(2*pi*{freq6}*time)
rsrc6p tone6p tap6p 4.42k
rsrc6n tone6n tap6n 4.42k
xdet6 tap6p tap6n envp6 envn6 vb7 vcm bias_en det_rst vdda 0 detector wscale=0.16816 bscale=0.22635 cfilter=1.3p drop1=0.25 drop4=0.27
cenvp6 envp6 0 0.5p
cenvn6 envn6 0 0.5p

btone7p tone7p vcm v = v(amp) * sin(2*pi*{freq7}*time)
btone7n tone7n vcm v = -v(amp) * sin(2*pi*{freq7}*time)
rsrc7p tone7p tap7p 5.95k
rsrc7n tone7n tap7n 5.95k
xdet7 tap7p tap7n envp7 envn7 vb8 vcm bias_en det_rst vdda 0 detector wscale=0.12494 bscale=0.16816 cfilter=1.0p drop1=0.25 drop4=0.29
cenvp7 envp7 0 0.5p
cenvn7 envn7 0 0.5p

btone8p tone8p vcm v = v(amp) * sin(2*pi*{freq8}*time)
btone8n tone8n vcm v = -v(amp) * sin(2*pi*{freq8}*time)
rsrc8p tone8p tap8p 8.00k
rsrc8n tone8n tap8n 8.00k
xdet8 tap8p tap8n envp8 envn8 vb8 vcm bias_en det_rst vdda 0 detector wscale=0.12494 bscale=0.12494 cfilter=1.3p drop1=0.25 drop4=0.28
cenvp8 envp8 0 0.5p
cenvn8 envn8 0 0.5p
