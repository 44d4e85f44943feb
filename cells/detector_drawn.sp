.subckt detector_drawn INP INN ENVP ENVN VB VCM BIAS_EN DET_RST VDDA VSS wscale=1 bscale=1 cfilter=0.25p units=2 units1=2 units4=2

* RESET AND ENABLE
xreset_p reset_b DET_RST VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
xreset_n reset_b DET_RST VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
xenable_p enable_b BIAS_EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
xenable_n enable_b BIAS_EN VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1

* INPUT COUPLING
* The corner sits at BF/4 of the tap (bscale is the section's own scale) and blocks the DC
* offset of the sections ahead, which the loop below would only divide by its gain.
xcouple_p INP in1p cap_cmim w=11.5u l=11.5u $ 200 fF
xcouple_n INN in1n cap_cmim w=11.5u l=11.5u
xbias_p in1p VCM VSS rppd w=0.5u l={61u/bscale} $ 32 kohm at tap 1
xbias_n in1n VCM VSS rppd w=0.5u l={61u/bscale}

* GAIN STAGE 1
* Its gates sit at VCM, so this pair runs near the density of the section pairs, whose VGS
* sets VCM with the tail's VCE. The stage has its own unit count, because at the tap's
* frequency the bias resistor of the coupling to stage 2 loads it about as much as its own load.
xpair1_p out1n in1p tail1 VSS sg13_lv_nmos w={max(1.2u*wscale*units1,1.2u)} l=0.3u ng=1
xpair1_n out1p in1n tail1 VSS sg13_lv_nmos w={max(1.2u*wscale*units1,1.2u)} l=0.3u ng=1
xload1_p VDDA out1p VSS rppd w=0.5u l={0.4/(2*units1*1e-6*wscale)/5.2e8} $ 0.4 V, 67 kohm at tap 1
xload1_n VDDA out1n VSS rppd w=0.5u l={0.4/(2*units1*1e-6*wscale)/5.2e8}
xtail1 tail1 VB VSS VSS npn13G2 Nx=1 selft=0 m={units1}

* NEUTRALISATION
* Half-width devices with source and drain joined give each output the gate-drain capacitance
* of the opposite input, so the Miller load of stage 1 on the tap falls.
xneut_p out1p in1p out1p VSS sg13_lv_nmos w={max(0.6u*wscale*units1,0.6u)} l=0.3u ng=1
xneut_n out1n in1n out1n VSS sg13_lv_nmos w={max(0.6u*wscale*units1,0.6u)} l=0.3u ng=1

* COUPLING TO STAGE 2
* Stage 1 runs alike in reset and after release, so its offset sits on these capacitors in both
* and never reaches the chain.
xcouple2_p out1p in2p cap_cmim w=11.5u l=11.5u $ 200 fF
xcouple2_n out1n in2n cap_cmim w=11.5u l=11.5u
xbias2_p in2p ref2 VSS rppd w=0.5u l={92u/bscale} $ 48 kohm at tap 1, corner BF/6
xbias2_n in2n ref2 VSS rppd w=0.5u l={92u/bscale}

* RESET ISOLATION
* While DET_RST is high the series switches open and the hold switches tie stage 2's gates to
* ref2, so a live tap can't reach the sampled reference. Cutting stage 1 off in reset instead
* gave its output another offset in reset than in the run, and the step at release held the
* chain at full scale for about 0.3 us under mismatch. A shunt across in2 alone needed 12 um at
* tap 1 to isolate at slow, where its gate is only 0.68 V below its source, and its junctions
* then cost 0.4 dB of conversion.
xseries_p in2p DET_RST g2p VDDA sg13_lv_pmos w={max(2u*bscale,0.5u)} l=0.13u ng=1 $ about 6 kohm at slow by estimate, a pole near 2 GHz with stage 2's gate
xseries_n in2n DET_RST g2n VDDA sg13_lv_pmos w={max(2u*bscale,0.5u)} l=0.13u ng=1
xhold2_p g2p reset_b ref2 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 $ holds only the series switch's off capacitance
xhold2_n g2n reset_b ref2 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1

* OFFSET CORRECTION
* The filtered output of stage 3 steers this pair against stage 2. The loop runs the same in
* reset as after release, so the offset it leaves is the same in both and the sample cancels it.
xcorrect_p out2p filter_p tailc VSS sg13_lv_nmos w=0.5u l={2u/wscale} ng=1
xcorrect_n out2n filter_n tailc VSS sg13_lv_nmos w=0.5u l={2u/wscale} ng=1
xtailc tailc VB VSS VSS npn13G2 Nx=1 selft=0 m=1

* GAIN STAGE 2
xpair2_p out2n g2p tail2 VSS sg13_lv_nmos w={max(1.33u*wscale*units,1.5u)} l=0.13u ng=1 $ 1.5 uA/um, VGS over 5 UT at fast
xpair2_n out2p g2n tail2 VSS sg13_lv_nmos w={max(1.33u*wscale*units,1.5u)} l=0.13u ng=1
xload2_p VDDA out2p VSS rppd w=0.5u l={0.4/((2*units+2)*1e-6*wscale)/5.2e8} $ 0.4 V with the correction pair's share, 50 kohm at tap 1
xload2_n VDDA out2n VSS rppd w=0.5u l={0.4/((2*units+2)*1e-6*wscale)/5.2e8}
xtail2 tail2 VB VSS VSS npn13G2 Nx=1 selft=0 m={units}

* GAIN STAGE 3
xpair3_p out3n out2p tail3 VSS sg13_lv_nmos w={max(1.33u*wscale*units,1.5u)} l=0.13u ng=1
xpair3_n out3p out2n tail3 VSS sg13_lv_nmos w={max(1.33u*wscale*units,1.5u)} l=0.13u ng=1
xload3_p VDDA out3p VSS rppd w=0.5u l={0.4/(2*units*1e-6*wscale)/5.2e8} $ 0.4 V, 67 kohm at tap 1
xload3_n VDDA out3n VSS rppd w=0.5u l={0.4/(2*units*1e-6*wscale)/5.2e8}
xtail3 tail3 VB VSS VSS npn13G2 Nx=1 selft=0 m={units}

* GAIN STAGE 4
* Outside the offset loop, so its gain is kept low by a dense pair: its own offset reaches the
* rectifier uncorrected. Its 0.4 V drop sets ENVP near 0.2 V at slow, low enough for the NMOS
* sampling switch to conduct well at every corner. Its swing at the tap's frequency caps the
* envelope of a strong tone at slow, so its unit count is set apart from the other stages.
xpair4_p out4n out3p tail4 VSS sg13_lv_nmos w={max(0.5u*wscale*units4,0.5u)} l=0.2u ng=1 $ 4 uA/um, a gain near 4
xpair4_n out4p out3n tail4 VSS sg13_lv_nmos w={max(0.5u*wscale*units4,0.5u)} l=0.2u ng=1
xload4_p VDDA out4p VSS rppd w=0.5u l={384u/(wscale*units4)} $ 0.4 V, 100 kohm at tap 1
xload4_n VDDA out4n VSS rppd w=0.5u l={384u/(wscale*units4)}
xtail4 tail4 VB VSS VSS npn13G2 Nx=1 selft=0 m={units4}

* RECTIFIER
* The pair's tail follows the larger gate. Its drains go straight to the supply, so the tail
* pulls ENVP and ENVN up from their power-down level in tens of ns.
xpairr_p drainr out4p tailr VSS sg13_lv_nmos w={4u*wscale} l=0.13u ng=1 $ weak inversion, square law
xpairr_n drainr out4n tailr VSS sg13_lv_nmos w={4u*wscale} l=0.13u ng=1
xdrainr_sw drainr enable_b VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
xtailr tailr VB VSS VSS npn13G2 Nx=1 selft=0 m=1

* STAGE 2 BIAS LEVEL
xref_load VDDA ref2 VSS rppd w=0.5u l={192u/wscale} $ 0.4 V, the drop of every stage
xref_tail ref2 VB VSS VSS npn13G2 Nx=1 selft=0 m=1

* POWER-DOWN LEVEL
* In power-down the rectifier's drains are cut and its tail held at VSS, so ENVP and ENVN start
* low. Pulled down from VDDA by the small npn current, they took microseconds to settle.
xtailr_pd tailr enable_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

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
* ENVN nearly together; with 0.5 pF pin loads about 0.21 mV a mV remains. ENVN samples ENVP's
* own idle level during reset and holds it.
xhold_p ENVP VDDA cap_cmim w=25.8u l=25.8u $ 1 pF, 150 ns with the pin load
xhold_n ENVN VDDA cap_cmim w=25.8u l=25.8u
* An NMOS alone conducts at every corner, because ENVP stays below 0.7 V. A PMOS half added
* the leakage of its well junction and pulled the held level up by 14 uV/us at fast.
xsample ENVP DET_RST ENVN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ 0.2 mV of injection at fast
.ends
