.subckt detector INP INN ENVP ENVN VB VCM DET_RST VDDA VSS wscale=1 bscale=1 cfilter=0.9p units=2 swing=1

* RESET
xreset_p reset_b DET_RST VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
xreset_n reset_b DET_RST VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1

* INPUT COUPLING
* The corner sits at BF/4 of the tap (bscale is the section's own scale) and blocks the DC
* offset of the sections ahead, which the loop below would only divide by its gain.
xcouple_p INP in1p cap_cmim w=11.5u l=11.5u $ 200 fF
xcouple_n INN in1n cap_cmim w=11.5u l=11.5u
xbias_p in1p VCM VSS rppd w=0.5u l={61u/bscale} $ 32 kohm at tap 1
xbias_n in1n VCM VSS rppd w=0.5u l={61u/bscale}

* GAIN STAGE 1
* Its gates sit at VCM, so this pair runs near the density of the section pairs, whose VGS
* sets VCM with the tail's VCE.
xpair1_p out1n in1p tail1 VSS sg13_lv_nmos w={max(1.2u*wscale*units,1.2u)} l=0.3u ng=1
xpair1_n out1p in1n tail1 VSS sg13_lv_nmos w={max(1.2u*wscale*units,1.2u)} l=0.3u ng=1
xload1_p VDDA out1p VSS rppd w=0.5u l={0.4/((2*units+2)*1e-6*wscale)/5.2e8} $ 0.4 V with the correction pair's share, 50 kohm at tap 1
xload1_n VDDA out1n VSS rppd w=0.5u l={0.4/((2*units+2)*1e-6*wscale)/5.2e8}
xtail1 tail1 VB VSS VSS npn13G2 Nx=1 selft=0 m={units}

* NEUTRALISATION
* Half-width devices with source and drain joined give each output the gate-drain capacitance
* of the opposite input. The feedthrough of the cut-off pair cancels in reset, and the Miller
* load of stage 1 falls when it runs.
xneut_p out1p in1p out1p VSS sg13_lv_nmos w={max(0.6u*wscale*units,0.6u)} l=0.3u ng=1
xneut_n out1n in1n out1n VSS sg13_lv_nmos w={max(0.6u*wscale*units,0.6u)} l=0.3u ng=1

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
xpair2_p out2n out1p tail2 VSS sg13_lv_nmos w={max(1.33u*wscale*units,1.5u)} l=0.13u ng=1 $ 1.5 uA/um, VGS over 5 UT at fast
xpair2_n out2p out1n tail2 VSS sg13_lv_nmos w={max(1.33u*wscale*units,1.5u)} l=0.13u ng=1
xload2_p VDDA out2p VSS rppd w=0.5u l={0.4/(2*units*1e-6*wscale)/5.2e8} $ 0.4 V, 67 kohm at tap 1
xload2_n VDDA out2n VSS rppd w=0.5u l={0.4/(2*units*1e-6*wscale)/5.2e8}
xtail2 tail2 VB VSS VSS npn13G2 Nx=1 selft=0 m={units}

* GAIN STAGE 3
xpair3_p out3n out2p tail3 VSS sg13_lv_nmos w={max(1.33u*wscale*units,1.5u)} l=0.13u ng=1
xpair3_n out3p out2n tail3 VSS sg13_lv_nmos w={max(1.33u*wscale*units,1.5u)} l=0.13u ng=1
xload3_p VDDA out3p VSS rppd w=0.5u l={0.4/(2*units*1e-6*wscale)/5.2e8} $ 0.4 V, 67 kohm at tap 1
xload3_n VDDA out3n VSS rppd w=0.5u l={0.4/(2*units*1e-6*wscale)/5.2e8}
xtail3 tail3 VB VSS VSS npn13G2 Nx=1 selft=0 m={units}

* GAIN STAGE 4
* Outside the offset loop, so it has a low gain and a wide pair: its own offset reaches the
* rectifier uncorrected.
xpair4_p out4n out3p tail4 VSS sg13_lv_nmos w={max(4u*wscale,1u)} l=0.2u ng=1
xpair4_n out4p out3n tail4 VSS sg13_lv_nmos w={max(4u*wscale,1u)} l=0.2u ng=1
xload4_p VDDA out4p VSS rppd w=0.5u l={96u*swing/wscale} $ 0.2 V, 50 kohm at tap 1
xload4_n VDDA out4n VSS rppd w=0.5u l={96u*swing/wscale}
xtail4 tail4 VB VSS VSS npn13G2 Nx=1 selft=0 m=2

* RECTIFIER
* One shared load gives this pair no differential gain and no Miller load on stage 4, while
* its drains stay at the level of the gain stages.
xpairr_p drainr out4p tailr VSS sg13_lv_nmos w={4u*wscale} l=0.13u ng=1 $ weak inversion, square law
xpairr_n drainr out4n tailr VSS sg13_lv_nmos w={4u*wscale} l=0.13u ng=1
xloadr VDDA drainr VSS rppd w=0.5u l={96u/wscale} $ 50 kohm, 0.2 V
xtailr tailr VB VSS VSS npn13G2 Nx=1 selft=0 m=1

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
xfilter_env tailr ENVP VSS rppd w=0.5u l=192u $ 100 kohm
xfast_sw tailr DET_RST fast VSS sg13_lv_nmos w=1u l=0.13u ng=1
xfast fast ENVP VSS rppd w=0.5u l=19.2u $ 10 kohm

* ENVELOPE AND REFERENCE
* Both hold capacitors return to VDDA, which the tails follow, so a supply step moves ENVP and
* ENVN together. ENVN samples ENVP's own idle level during reset and holds it.
xhold_p ENVP VDDA cap_cmim w=25.8u l=25.8u $ 1 pF, 150 ns with the pin load
xhold_n ENVN VDDA cap_cmim w=25.8u l=25.8u
* An NMOS alone conducts at every corner, because ENVP stays below 0.7 V. A PMOS half added
* the leakage of its well junction and pulled the held level up by 14 uV/us at fast.
xsample ENVP DET_RST ENVN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, 0.1 mV of injection
.ends
