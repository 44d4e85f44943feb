.subckt detector INP INN ENVP ENVN VB VCM DET_RST VDDA VSS wscale=1 cfilter=0.9p

* RESET
xreset_p reset_b DET_RST VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
xreset_n reset_b DET_RST VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1

* GAIN STAGE 1
* The tap drives these gates directly, at VCM, so this pair runs near the density of the
* section pairs, whose VGS sets VCM with the tail's VCE.
xpair1_p out1n INP tail1 VSS sg13_lv_nmos w={max(3.6u*wscale,1.2u)} l=0.3u ng=1
xpair1_n out1p INN tail1 VSS sg13_lv_nmos w={max(3.6u*wscale,1.2u)} l=0.3u ng=1
xload1_p VDDA out1p VSS rppd w=0.5u l={72u/wscale} $ 37.5 kohm, 0.3 V with the correction pair's share
xload1_n VDDA out1n VSS rppd w=0.5u l={72u/wscale}
xtail1 tail1 VB VSS VSS npn13G2 Nx=1 selft=0 m=3

* RESET STEERING
* While DET_RST is high this pair takes the whole tail of stage 1 and leaves the input pair
* cut off, so a live tap reaches the sampled reference about 40 dB down. The load current and
* the offset loop are the same as after release.
xsteer_p out1p DET_RST tail1 VSS sg13_lv_nmos w={max(2u*wscale,0.5u)} l=0.13u ng=1
xsteer_n out1n DET_RST tail1 VSS sg13_lv_nmos w={max(2u*wscale,0.5u)} l=0.13u ng=1

* OFFSET CORRECTION
* The filtered chain output steers this pair against stage 1, a high-pass near BF/4. A long
* pair keeps the loop gain near 10, so one filter pole is dominant and the capacitor stays small.
xcorrect_p out1p filter_p tailc VSS sg13_lv_nmos w=0.5u l={2u/wscale} ng=1
xcorrect_n out1n filter_n tailc VSS sg13_lv_nmos w=0.5u l={2u/wscale} ng=1
xtailc tailc VB VSS VSS npn13G2 Nx=1 selft=0 m=1

* GAIN STAGE 2
xpair2_p out2n out1p tail2 VSS sg13_lv_nmos w={max(4u*wscale,1.5u)} l=0.13u ng=1 $ 1.5 uA/um, VGS over 5 UT at fast
xpair2_n out2p out1n tail2 VSS sg13_lv_nmos w={max(4u*wscale,1.5u)} l=0.13u ng=1
xload2_p VDDA out2p VSS rppd w=0.5u l={96u/wscale} $ 50 kohm, 0.3 V
xload2_n VDDA out2n VSS rppd w=0.5u l={96u/wscale}
xtail2 tail2 VB VSS VSS npn13G2 Nx=1 selft=0 m=3

* GAIN STAGE 3
xpair3_p out3n out2p tail3 VSS sg13_lv_nmos w={max(4u*wscale,1.5u)} l=0.13u ng=1
xpair3_n out3p out2n tail3 VSS sg13_lv_nmos w={max(4u*wscale,1.5u)} l=0.13u ng=1
xload3_p VDDA out3p VSS rppd w=0.5u l={96u/wscale}
xload3_n VDDA out3n VSS rppd w=0.5u l={96u/wscale}
xtail3 tail3 VB VSS VSS npn13G2 Nx=1 selft=0 m=3

* RECTIFIER
* One shared load gives this pair no differential gain and no Miller load on stage 3, while
* its drains stay at the level of the gain stages.
xpair4_p drain4 out3p tail4 VSS sg13_lv_nmos w={12u*wscale} l=0.13u ng=1 $ weak inversion, square law
xpair4_n drain4 out3n tail4 VSS sg13_lv_nmos w={12u*wscale} l=0.13u ng=1
xload4 VDDA drain4 VSS rppd w=0.5u l={144u/wscale} $ 75 kohm, 0.3 V
xtail4 tail4 VB VSS VSS npn13G2 Nx=1 selft=0 m=1

* OFFSET SENSE AND LOOP FILTER
* A small pair of its own senses stage 3, so the filter loads no signal node. Its linear range
* covers the clipped output of stage 3, and the capacitor across its loads is the one pole of
* the loop filter.
xsense_p filter_n out3p tails VSS sg13_lv_nmos w=0.3u l={1u/wscale} ng=1 $ strong inversion, gain near 1
xsense_n filter_p out3n tails VSS sg13_lv_nmos w=0.3u l={1u/wscale} ng=1
xsload_p VDDA filter_p VSS rppd w=0.5u l={192u/wscale} $ 100 kohm, 0.2 V
xsload_n VDDA filter_n VSS rppd w=0.5u l={192u/wscale}
xtails tails VB VSS VSS npn13G2 Nx=1 selft=0 m=1
xfilter filter_p filter_n cap_cmim w={sqrt(cfilter/1.5m)} l={sqrt(cfilter/1.5m)}

* ENVELOPE FILTER
* The tail of the last pair follows the larger gate and is the rectifier. A tenth of the
* filter resistor is switched in during reset and settles ENVP in tens of ns. ENVP has no
* other DC path, so the bypass moves no DC and ENVP keeps its level at release.
xfilter_env tail4 ENVP VSS rppd w=0.5u l=192u $ 100 kohm
xfast_sw tail4 DET_RST fast VSS sg13_lv_nmos w=1u l=0.13u ng=1
xfast fast ENVP VSS rppd w=0.5u l=19.2u $ 10 kohm

* ENVELOPE AND REFERENCE
* Both hold capacitors return to VDDA, which the tails follow, so a supply step moves ENVP and
* ENVN together. ENVN samples ENVP's own idle level during reset and holds it.
xhold_p ENVP VDDA cap_cmim w=25.8u l=25.8u $ 1 pF, 150 ns with the pin load
xhold_n ENVN VDDA cap_cmim w=25.8u l=25.8u
xsample_n ENVP DET_RST ENVN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small, 0.1 mV of injection
xsample_p ENVP reset_b ENVN VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends
