.subckt detector INP INN ENVP ENVN VB VCM DET_RST VDDA VSS wscale=1

* RESET
xreset_p reset_b DET_RST VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
xreset_n reset_b DET_RST VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1

* INPUT COUPLING
* The input is held at VCM during reset to keep the stages quiet when their
* coupled nodes are released. Those nodes then float and store the stage
* offsets. Only the input has a resistor, which restores the tap DC.
xcouple_in1p INP in1p cap_cmim w=11.5u l=11.5u $ 200 fF
xbias_in1p in1p VCM VSS rppd w=0.5u l={58u/wscale} $ 30 kohm at tap 1, corner BF/4
xpreset_n_in1p in1p DET_RST VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1
xpreset_p_in1p in1p reset_b VCM VDDA sg13_lv_pmos w=2u l=0.13u ng=1
xcouple_in1n INN in1n cap_cmim w=11.5u l=11.5u
xbias_in1n in1n VCM VSS rppd w=0.5u l={58u/wscale}
xpreset_n_in1n in1n DET_RST VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1
xpreset_p_in1n in1n reset_b VCM VDDA sg13_lv_pmos w=2u l=0.13u ng=1

* GAIN STAGE 1
xpair1_p out1n in1p tail1 VSS sg13_lv_nmos w={8u*wscale} l=0.13u ng=4 $ weak inversion for gain
xpair1_n out1p in1n tail1 VSS sg13_lv_nmos w={8u*wscale} l=0.13u ng=4
xload1_p VDDA out1p VSS rppd w=0.5u l={100u/wscale} $ 52 kohm at tap 1
xload1_n VDDA out1n VSS rppd w=0.5u l={100u/wscale}
xtail1_1 tail1 VB VSS VSS npn13G2 Nx=1 selft=0
xtail1_2 tail1 VB VSS VSS npn13G2 Nx=1 selft=0
xtail1_3 tail1 VB VSS VSS npn13G2 Nx=1 selft=0
xtail1_4 tail1 VB VSS VSS npn13G2 Nx=1 selft=0

* COUPLING 1
xcouple_in2p out1p in2p cap_cmim w=11.5u l=11.5u
xpreset_n_in2p in2p DET_RST VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xpreset_p_in2p in2p reset_b VCM VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
xcouple_in2n out1n in2n cap_cmim w=11.5u l=11.5u
xpreset_n_in2n in2n DET_RST VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xpreset_p_in2n in2n reset_b VCM VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1

* GAIN STAGE 2
xpair2_p out2n in2p tail2 VSS sg13_lv_nmos w={8u*wscale} l=0.13u ng=4
xpair2_n out2p in2n tail2 VSS sg13_lv_nmos w={8u*wscale} l=0.13u ng=4
xload2_p VDDA out2p VSS rppd w=0.5u l={100u/wscale}
xload2_n VDDA out2n VSS rppd w=0.5u l={100u/wscale}
xtail2_1 tail2 VB VSS VSS npn13G2 Nx=1 selft=0
xtail2_2 tail2 VB VSS VSS npn13G2 Nx=1 selft=0
xtail2_3 tail2 VB VSS VSS npn13G2 Nx=1 selft=0
xtail2_4 tail2 VB VSS VSS npn13G2 Nx=1 selft=0

* COUPLING 2
xcouple_in3p out2p in3p cap_cmim w=11.5u l=11.5u
xpreset_n_in3p in3p DET_RST VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xpreset_p_in3p in3p reset_b VCM VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
xcouple_in3n out2n in3n cap_cmim w=11.5u l=11.5u
xpreset_n_in3n in3n DET_RST VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xpreset_p_in3n in3n reset_b VCM VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1

* GAIN STAGE 3
xpair3_p out3n in3p tail3 VSS sg13_lv_nmos w={8u*wscale} l=0.13u ng=4
xpair3_n out3p in3n tail3 VSS sg13_lv_nmos w={8u*wscale} l=0.13u ng=4
xload3_p VDDA out3p VSS rppd w=0.5u l={100u/wscale}
xload3_n VDDA out3n VSS rppd w=0.5u l={100u/wscale}
xtail3_1 tail3 VB VSS VSS npn13G2 Nx=1 selft=0
xtail3_2 tail3 VB VSS VSS npn13G2 Nx=1 selft=0
xtail3_3 tail3 VB VSS VSS npn13G2 Nx=1 selft=0
xtail3_4 tail3 VB VSS VSS npn13G2 Nx=1 selft=0

* COUPLING 3
xcouple_in4p out3p in4p cap_cmim w=11.5u l=11.5u
xpreset_n_in4p in4p DET_RST VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xpreset_p_in4p in4p reset_b VCM VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
xcouple_in4n out3n in4n cap_cmim w=11.5u l=11.5u
xpreset_n_in4n in4n DET_RST VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xpreset_p_in4n in4n reset_b VCM VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1

* LAST RECTIFIER
* One shared load gives this pair no differential gain and no Miller load on
* stage 3, while its drains stay at the level of the gain stages.
xpair4_p drain4 in4p tail4 VSS sg13_lv_nmos w={4u*wscale} l=0.13u ng=2 $ half of a gain stage
xpair4_n drain4 in4n tail4 VSS sg13_lv_nmos w={4u*wscale} l=0.13u ng=2
xload4 VDDA drain4 VSS rppd w=0.5u l={100u/wscale}
xtail4_1 tail4 VB VSS VSS npn13G2 Nx=1 selft=0
xtail4_2 tail4 VB VSS VSS npn13G2 Nx=1 selft=0

* SUMMING
* A pair tail follows the larger of its two gates and is used as the
* rectifier of stages 2 to 4. All tails sit at one level without signal,
* which keeps DC current out of the summing resistors.
xsum2 tail2 ENVP VSS rppd w=0.5u l=1167u $ 600 kohm, weight 1/8
xsum3 tail3 ENVP VSS rppd w=0.5u l=1167u
xsum4 tail4 ENVP VSS rppd w=0.5u l=194u $ 100 kohm, weight 3/4

* REPLICA
xcouple_ref_p VSS ref_p cap_cmim w=11.5u l=11.5u
xpreset_n_ref_p ref_p DET_RST VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xpreset_p_ref_p ref_p reset_b VCM VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
xcouple_ref_n VSS ref_n cap_cmim w=11.5u l=11.5u
xpreset_n_ref_n ref_n DET_RST VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xpreset_p_ref_n ref_n reset_b VCM VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
xref_pair_p ref_drain ref_p ref_tail VSS sg13_lv_nmos w={2u*wscale} l=0.13u ng=1 $ quarter of a gain stage
xref_pair_n ref_drain ref_n ref_tail VSS sg13_lv_nmos w={2u*wscale} l=0.13u ng=1
xref_load VDDA ref_drain VSS rppd w=0.5u l={200u/wscale}
xref_tail ref_tail VB VSS VSS npn13G2 Nx=1 selft=0
xsum_ref ref_tail ENVN VSS rppd w=0.5u l=145u $ 75 kohm, the three in parallel

* ENVELOPE
xhold_p ENVP VSS cap_cmim w=31.6u l=31.6u $ 1.5 pF, 150 ns with the 0.5 pF load
xhold_n ENVN VSS cap_cmim w=31.6u l=31.6u
* Reset shorts the two envelope nodes rather than tying both to the replica tail. Tied to the
* tail, eight detectors kept mismatch samples of the core from finding an operating point.
xclear ENVP DET_RST ENVN VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends
