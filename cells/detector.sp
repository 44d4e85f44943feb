.subckt detector INP INN ENVP ENVN VB VCM BIAS_EN DET_RST VDDA VSS wscale=1 bscale=1 cfilter=0.5p drop1=0.4
+ drop4=0.4

* RESET AND ENABLE
xreset_p reset_b DET_RST VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
xreset_n reset_b DET_RST VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
xenable_p enable_b BIAS_EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
xenable_n enable_b BIAS_EN VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1

* INPUT COUPLING
* The corner sits at BF/4 of the tap (bscale is the section's own scale) and blocks the DC
* offset of the sections ahead.
xcouple_p INP in1p cap_cmim w=11.5u l=11.5u $ 200 fF
xcouple_n INN in1n cap_cmim w=11.5u l=11.5u
xbias_p in1p VCM VSS rppd w=0.5u l={61u/bscale} $ 32 kohm at tap 1
xbias_n in1n VCM VSS rppd w=0.5u l={61u/bscale}

* GAIN STAGE 1
* Every gain stage has a tail of eight separate units on the detector's own line node, because
* copies made with m share one mismatch draw. wscale is that node's current relative to node 1.
* drop1 sets this stage's gain and so the small-signal gain of the chain, which the envelope
* follows at fast, where the chain does not limit at 10 dB below full scale.
xpair1_p out1n in1p tail1 VSS sg13_lv_nmos w={9.6u*wscale} l=0.3u ng=1 $ gates at VCM, near the section pairs' density
xpair1_n out1p in1n tail1 VSS sg13_lv_nmos w={9.6u*wscale} l=0.3u ng=1
xload1_p VDDA out1p VSS rppd w=0.5u l={drop1/(16e-6*wscale)/5.2e8}
xload1_n VDDA out1n VSS rppd w=0.5u l={drop1/(16e-6*wscale)/5.2e8}
xtail1_1 tail1 VB VSS VSS npn13G2 Nx=1 selft=0
xtail1_2 tail1 VB VSS VSS npn13G2 Nx=1 selft=0
xtail1_3 tail1 VB VSS VSS npn13G2 Nx=1 selft=0
xtail1_4 tail1 VB VSS VSS npn13G2 Nx=1 selft=0
xtail1_5 tail1 VB VSS VSS npn13G2 Nx=1 selft=0
xtail1_6 tail1 VB VSS VSS npn13G2 Nx=1 selft=0
xtail1_7 tail1 VB VSS VSS npn13G2 Nx=1 selft=0
xtail1_8 tail1 VB VSS VSS npn13G2 Nx=1 selft=0

* NEUTRALISATION
* Half-width devices with source and drain joined give each output the gate-drain capacitance
* of the opposite input, so the Miller load of stage 1 on the tap falls.
xneut_p out1p in1p out1p VSS sg13_lv_nmos w={4.8u*wscale} l=0.3u ng=1
xneut_n out1n in1n out1n VSS sg13_lv_nmos w={4.8u*wscale} l=0.3u ng=1

* COUPLING TO STAGE 2
* Stage 1 runs alike in reset and after release, so its offset sits on these capacitors in both
* and never reaches the chain.
xcouple2_p out1p in2p cap_cmim w=11.5u l=11.5u $ 200 fF
xcouple2_n out1n in2n cap_cmim w=11.5u l=11.5u
xbias2_p in2p ref2 VSS rppd w=0.5u l={92u/bscale} $ 48 kohm at tap 1, corner BF/6
xbias2_n in2n ref2 VSS rppd w=0.5u l={92u/bscale}

* RESET ISOLATION
* While DET_RST is high the series switches open and the hold switches tie stage 2's gates to
* ref2, so a live tap can't reach the sampled reference.
xseries_p in2p DET_RST g2p VDDA sg13_lv_pmos w={max(2u*bscale,0.5u)} l=0.13u ng=1
xseries_n in2n DET_RST g2n VDDA sg13_lv_pmos w={max(2u*bscale,0.5u)} l=0.13u ng=1
xhold2_p g2p reset_b ref2 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
xhold2_n g2n reset_b ref2 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1

* OFFSET CORRECTION
* The filtered output of stage 3 steers this pair against stage 2. On two units it nulls about
* 4 sigma of stage 2's offset at -40 C. The loop runs alike in reset and after release.
xcorrect_p out2p filter_p tailc VSS sg13_lv_nmos w={max(8u*wscale,1.5u)} l=0.13u ng=1 $ weak inversion, saturated at fast
xcorrect_n out2n filter_n tailc VSS sg13_lv_nmos w={max(8u*wscale,1.5u)} l=0.13u ng=1
xtailc_1 tailc VB VSS VSS npn13G2 Nx=1 selft=0
xtailc_2 tailc VB VSS VSS npn13G2 Nx=1 selft=0

* GAIN STAGE 2
xpair2_p out2n g2p tail2 VSS sg13_lv_nmos w={max(16.3u*wscale,3u)} l=0.2u ng=1 $ sized for matching, the loop's largest offset
xpair2_n out2p g2n tail2 VSS sg13_lv_nmos w={max(16.3u*wscale,3u)} l=0.2u ng=1
xload2_p VDDA out2p VSS rppd w=0.5u l={0.4/(20e-6*wscale)/5.2e8} $ 0.4 V with the correction pair's share
xload2_n VDDA out2n VSS rppd w=0.5u l={0.4/(20e-6*wscale)/5.2e8}
xtail2_1 tail2 VB VSS VSS npn13G2 Nx=1 selft=0
xtail2_2 tail2 VB VSS VSS npn13G2 Nx=1 selft=0
xtail2_3 tail2 VB VSS VSS npn13G2 Nx=1 selft=0
xtail2_4 tail2 VB VSS VSS npn13G2 Nx=1 selft=0
xtail2_5 tail2 VB VSS VSS npn13G2 Nx=1 selft=0
xtail2_6 tail2 VB VSS VSS npn13G2 Nx=1 selft=0
xtail2_7 tail2 VB VSS VSS npn13G2 Nx=1 selft=0
xtail2_8 tail2 VB VSS VSS npn13G2 Nx=1 selft=0

* GAIN STAGE 3
xpair3_p out3n out2p tail3 VSS sg13_lv_nmos w={10.6u*wscale} l=0.13u ng=1 $ 1.5 uA/um, VGS over 5 UT at fast
xpair3_n out3p out2n tail3 VSS sg13_lv_nmos w={10.6u*wscale} l=0.13u ng=1
xload3_p VDDA out3p VSS rppd w=0.5u l={0.4/(16e-6*wscale)/5.2e8} $ 0.4 V
xload3_n VDDA out3n VSS rppd w=0.5u l={0.4/(16e-6*wscale)/5.2e8}
xtail3_1 tail3 VB VSS VSS npn13G2 Nx=1 selft=0
xtail3_2 tail3 VB VSS VSS npn13G2 Nx=1 selft=0
xtail3_3 tail3 VB VSS VSS npn13G2 Nx=1 selft=0
xtail3_4 tail3 VB VSS VSS npn13G2 Nx=1 selft=0
xtail3_5 tail3 VB VSS VSS npn13G2 Nx=1 selft=0
xtail3_6 tail3 VB VSS VSS npn13G2 Nx=1 selft=0
xtail3_7 tail3 VB VSS VSS npn13G2 Nx=1 selft=0
xtail3_8 tail3 VB VSS VSS npn13G2 Nx=1 selft=0

* GAIN STAGE 4
* drop4 sets the swing this stage limits at, and so the envelope of a strong tone at slow and tt.
* Its offset stays behind the coupling below, so the pair is short and fast.
xpair4_p out4n out3p tail4 VSS sg13_lv_nmos w={2.6u*wscale} l=0.13u ng=1 $ 4 uA/um
xpair4_n out4p out3n tail4 VSS sg13_lv_nmos w={2.6u*wscale} l=0.13u ng=1
xload4_p VDDA out4p VSS rppd w=0.5u l={drop4/(16e-6*wscale)/5.2e8}
xload4_n VDDA out4n VSS rppd w=0.5u l={drop4/(16e-6*wscale)/5.2e8}
xtail4_1 tail4 VB VSS VSS npn13G2 Nx=1 selft=0
xtail4_2 tail4 VB VSS VSS npn13G2 Nx=1 selft=0
xtail4_3 tail4 VB VSS VSS npn13G2 Nx=1 selft=0
xtail4_4 tail4 VB VSS VSS npn13G2 Nx=1 selft=0
xtail4_5 tail4 VB VSS VSS npn13G2 Nx=1 selft=0
xtail4_6 tail4 VB VSS VSS npn13G2 Nx=1 selft=0
xtail4_7 tail4 VB VSS VSS npn13G2 Nx=1 selft=0
xtail4_8 tail4 VB VSS VSS npn13G2 Nx=1 selft=0

* COUPLING TO THE RECTIFIER
* Under mismatch the loop leaves tens of mV at stage 3, and stage 4 multiplies it. Coupled, the
* rectifier's gates carry only the rectifier pair's own offset. The bias resistors are six times
* stage 4's load, and the capacitors about ten times the gate node, so the coupling costs about
* 1 dB.
xcoupler_p out4p gatep cap_cmim w=8.2u l=8.2u $ 100 fF
xcoupler_n out4n gaten cap_cmim w=8.2u l=8.2u
xbiasr_p gatep ref4 VSS rhigh w=0.5u l={drop4*375e3/wscale/2.72e9}
xbiasr_n gaten ref4 VSS rhigh w=0.5u l={drop4*375e3/wscale/2.72e9}
* While DET_RST is high these switches tie the gates to ref4. Through the bias resistors alone
* the gates took about 0.3 us at tap 8 at slow to settle after the bias came up, past the
* release. Their charge at release is common to both gates and drains through the resistors.
xgate_sw_p gatep reset_b ref4 VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 $ narrowest, its kick at release is what ENVP carries
xgate_sw_n gaten reset_b ref4 VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1

* RECTIFIER
* The pair's tail follows the larger gate. Its drains go straight to the supply, so the tail
* pulls ENVP and ENVN up from their power-down level in tens of ns. Four units, because the last
* millivolts of that rise settle with the tail current into 3 pF while ENVN samples; with one or
* two at tap 8 ENVP was still 1 to 5 mV short at release at slow.
xpairr_p drainr gatep tailr VSS sg13_lv_nmos w=8u l=0.5u ng=1 $ weak inversion on four units, and matched
xpairr_n drainr gaten tailr VSS sg13_lv_nmos w=8u l=0.5u ng=1
xdrainr_sw drainr enable_b VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
xtailr_1 tailr VB VSS VSS npn13G2 Nx=1 selft=0
xtailr_2 tailr VB VSS VSS npn13G2 Nx=1 selft=0
xtailr_3 tailr VB VSS VSS npn13G2 Nx=1 selft=0
xtailr_4 tailr VB VSS VSS npn13G2 Nx=1 selft=0

* STAGE 2 BIAS LEVEL
xref_load VDDA ref2 VSS rppd w=0.5u l={0.4/(4e-6*wscale)/5.2e8} $ 0.4 V, the drop of every stage
xref_tail ref2 VB VSS VSS npn13G2 Nx=1 selft=0

* RECTIFIER BIAS LEVEL
* 0.4 V below VDDA on two units of its own. ENVP follows the gates one for one, so this node must
* settle within the reset: biased from ref2, which the coupling to stage 2 slows to about 0.6 us
* at tap 8, or from a midpoint of stage 4's outputs through megohms of rhigh, the envelope of an
* empty tap moved by 13 to 57 mV after release. The 0.4 V keeps ENVP low enough for the NMOS
* sampling switch at slow.
* On line node 8 (taps 7 and 8, wscale 0.125) the units have two emitters: with one, ref4 settled
* with about 0.16 us at tap 8 at slow (its load of 400 kohm on the gates' coupling through the
* switches), and was still 0.2 mV high when DET_RST fell.
.param ref4_emitters={wscale < 0.15 ? 2 : 1}
xref4_load VDDA ref4 VSS rppd w=0.5u l={0.4/(8e-6*wscale*ref4_emitters)/5.2e8}
xref4_tail_1 ref4 VB VSS VSS npn13G2 Nx={ref4_emitters} selft=0
xref4_tail_2 ref4 VB VSS VSS npn13G2 Nx={ref4_emitters} selft=0

* POWER-DOWN LEVEL
* In power-down the rectifier's drains are cut and its tail held at VSS, so ENVP and ENVN start
* low. Pulled down from VDDA by the small npn current, they took microseconds to settle.
xtailr_pd tailr enable_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* OFFSET SENSE AND LOOP FILTER
* A pair of its own senses stage 3, so the filter loads no signal node. The capacitor across its
* loads is the one pole of the loop filter, sized per tap for a loop crossover near BF/3. The
* loads drop 0.3 V and track the gain stages' loads, which keeps the correction pair out of triode.
xsense_p filter_n out3p tails VSS sg13_lv_nmos w=1u l=1u ng=1 $ weak inversion, gain near 3
xsense_n filter_p out3n tails VSS sg13_lv_nmos w=1u l=1u ng=1
xsload_p VDDA filter_p VSS rppd w=0.5u l={0.3/(2e-6*wscale)/5.2e8}
xsload_n VDDA filter_n VSS rppd w=0.5u l={0.3/(2e-6*wscale)/5.2e8}
xtails tails VB VSS VSS npn13G2 Nx=1 selft=0
xfilter filter_p filter_n cap_cmim w={sqrt(cfilter/1.5m)} l={sqrt(cfilter/1.5m)}

* ENVELOPE FILTER
* A tenth of the filter resistor is switched in during reset and settles ENVP in tens of ns.
* ENVP has no other DC path, so the bypass moves no DC and ENVP keeps its level at release.
xfilter_env tailr ENVP VSS rppd w=0.5u l=192u $ 100 kohm
xfast_sw tailr DET_RST fast VSS sg13_lv_nmos w=1u l=0.13u ng=1
xfast fast ENVP VSS rppd w=0.5u l=19.2u $ 10 kohm

* ENVELOPE AND REFERENCE
* Both hold capacitors return to VDDA, which the tails follow, so a supply step moves ENVP and
* ENVN nearly together. ENVN samples ENVP's own idle level during reset and holds it.
xhold_p ENVP VDDA cap_cmim w=25.8u l=25.8u $ 1 pF, 150 ns with the pin load
xhold_n ENVN VDDA cap_cmim w=25.8u l=25.8u
* An NMOS alone conducts at every corner, because ENVP stays below 0.7 V. A PMOS half added
* the leakage of its well junction and pulled the held level up by 14 uV/us at fast.
xsample ENVP DET_RST ENVN VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 $ 4x: weak inversion at 1.08 V, -40 C
xsample_dummy ENVN reset_b ENVN VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ takes back the half charge on ENVN
.ends
