* SUPPLY AND BIAS
vdda vdda 0 {vdd}
xmirror vdda ibias ibias_mirror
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

* WAKE-UP FROM POWER-DOWN
* BIAS_EN and DET_RST follow the sequencer as in the wake-up bench, where PD falls at 100 ns and
* the clock rises at 105 ns and every 20 ns after: BIAS_EN rises on the third edge, after the
* synchroniser, and DET_RST falls once the BIAS and CMFB counts have passed. With no sections
* here CMFB_EN drives nothing, so it is left out.
vbias_en bias_src 0 pwl(0 0 145n 0 146n {vdd})
rbias_en bias_src bias_en 50
vdet_rst rst_src 0 pwl(0 {vdd} 1225n {vdd} 1226n 0)
rdet_rst rst_src det_rst 50

* TAPS AT REST
* Each detector sees its tap's output resistance. From 5.5 us a 6 mV differential offset ramps
* onto every tap over 1 us, about what eight sections add up to. A step would reach the
* rectifiers through the input coupling as a pulse.
voffp offp vcm pwl(0 0 5.5u 0 6.5u 3m)
voffn offn vcm pwl(0 0 5.5u 0 6.5u -3m)
rsrc1p offp tap1p 1.00k
rsrc1n offn tap1n 1.00k
xdet1 tap1p tap1n envp1 envn1 vb4 vcm bias_en det_rst vdda 0 detector wscale=0.41008 bscale=1.00000 cfilter=0.3p drop1=0.55 drop4=0.39
rsrc2p offp tap2p 1.35k
rsrc2n offn tap2n 1.35k
xdet2 tap2p tap2n envp2 envn2 vb5 vcm bias_en det_rst vdda 0 detector wscale=0.30466 bscale=0.74294 cfilter=0.47p drop1=0.42 drop4=0.32
rsrc3p offp tap3p 1.81k
rsrc3n offn tap3n 1.81k
xdet3 tap3p tap3n envp3 envn3 vb6 vcm bias_en det_rst vdda 0 detector wscale=0.22635 bscale=0.55196 cfilter=0.5p drop1=0.39 drop4=0.33
rsrc4p offp tap4p 2.44k
rsrc4n offn tap4n 2.44k
xdet4 tap4p tap4n envp4 envn4 vb6 vcm bias_en det_rst vdda 0 detector wscale=0.22635 bscale=0.41008 cfilter=0.65p drop1=0.29 drop4=0.28
rsrc5p offp tap5p 3.28k
rsrc5n offn tap5n 3.28k
xdet5 tap5p tap5n envp5 envn5 vb7 vcm bias_en det_rst vdda 0 detector wscale=0.16816 bscale=0.30466 cfilter=0.68p drop1=0.25 drop4=0.30
rsrc6p offp tap6p 4.42k
rsrc6n offn tap6n 4.42k
xdet6 tap6p tap6n envp6 envn6 vb7 vcm bias_en det_rst vdda 0 detector wscale=0.16816 bscale=0.22635 cfilter=1.3p drop1=0.25 drop4=0.27
rsrc7p offp tap7p 5.95k
rsrc7n offn tap7n 5.95k
xdet7 tap7p tap7n envp7 envn7 vb8 vcm bias_en det_rst vdda 0 detector wscale=0.12494 bscale=0.16816 cfilter=1.0p drop1=0.25 drop4=0.29
rsrc8p offp tap8p 8.00k
rsrc8n offn tap8n 8.00k
xdet8 tap8p tap8n envp8 envn8 vb8 vcm bias_en det_rst vdda 0 detector wscale=0.12494 bscale=0.12494 cfilter=1.3p drop1=0.25 drop4=0.28
xload envp1 envn1 envp2 envn2 envp3 envn3 envp4 envn4 envp5 envn5 envp6 envn6 envp7 envn7 envp8 envn8 0 envelope_loads
