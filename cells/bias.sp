.subckt bias IBIAS BIAS_EN VB1 VB2 VB3 VB4 VB5 VB6 VB7 VB8 VCM VBP VDDA VSS

* ENABLE
xenable_p enable_b BIAS_EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
xenable_n enable_b BIAS_EN VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1

* REFERENCE INPUT
* The pin is pulled to VDDA in power-down so that the external PMOS mirror
* loses its headroom. The diode gate is then cut from the pin and grounded,
* which leaves the stacked diode as the only leakage path.
xpin_pullup IBIAS BIAS_EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xref_upper IBIAS reference reference_mid VSS sg13_lv_nmos w=6u l=0.3u ng=12 $ self-cascode
xref_lower reference_mid reference VSS VSS sg13_lv_nmos w=6u l=2u ng=12 $ 4 uA/um
xref_connect_n IBIAS BIAS_EN reference VSS sg13_lv_nmos w=1u l=0.13u ng=1
xref_connect_p IBIAS enable_b reference VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xref_pulldown reference enable_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* TOP LOOP
xq0_1 top_collector VB1 VSS VSS npn13G2 Nx=1 selft=0
xq0_2 top_collector VB1 VSS VSS npn13G2 Nx=1 selft=0
xq0_3 top_collector VB1 VSS VSS npn13G2 Nx=1 selft=0
xq0_4 top_collector VB1 VSS VSS npn13G2 Nx=1 selft=0
xq0_5 top_collector VB1 VSS VSS npn13G2 Nx=1 selft=0
xq0_6 top_collector VB1 VSS VSS npn13G2 Nx=1 selft=0
xtop_diode top_collector top_collector VDDA VDDA sg13_lv_pmos w=12u l=1u ng=12
* The copy and the sink set I(Q0), and so every tail current, against IBIAS. As single 1 by 1 and
* 0.5 by 2 um devices their mismatch moved the supply current by 3.5% rms over 30 samples (8.8% in
* the worst); as four fingers of the same geometry each, 2.3% rms. The fingers are those of the
* top diode and of the reference, so the ratios, and I(Q0) at every corner, stay as they were;
* the branch draws 8 uA in place of 2 uA. The compensation below is scaled with it (C four times,
* R a quarter), which keeps its zero; the bias loops' worst phase margin at tt rose from 56.3 to
* 64.5 degrees.
xtop_copy top_error top_collector VDDA VDDA sg13_lv_pmos w=4u l=1u ng=4 $ I(Q0)/3
xtop_sink_upper top_error reference top_sink_mid VSS sg13_lv_nmos w=2u l=0.3u ng=4 $ IBIAS/3
xtop_sink_lower top_sink_mid reference VSS VSS sg13_lv_nmos w=2u l=2u ng=4
xtop_comp top_zero VDDA cap_cmim w=30u l=30u $ dominant pole, 1.35 pF, four times the copy's gm
xtop_zero top_error top_zero VSS rppd w=0.5u l=9.5u $ 5 kohm, zero at 23 MHz for the crossover phase
xtop_pullup top_error BIAS_EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
xtop_driver VB1 top_error VDDA VDDA sg13_lv_pmos w=24u l=0.5u ng=2 $ sources the line current

* LINE
xline1 VB1 VB2 VSS rppd w=4u l=1.25u $ about 98 ohm, 78 uA at tt
xline2 VB2 VB3 VSS rppd w=4u l=1.25u
xline3 VB3 VB4 VSS rppd w=4u l=1.25u
xline4 VB4 VB5 VSS rppd w=4u l=1.25u
xline5 VB5 VB6 VSS rppd w=4u l=1.25u
xline6 VB6 VB7 VSS rppd w=4u l=1.25u
xline7 VB7 VB8 VSS rppd w=4u l=1.25u

* BOTTOM LOOP
* The bottom end is held by a follower so that the line has one low-impedance
* end. With current drivers at both ends the line level is a free integrator
* and the two loops oscillate against each other.
xq8_1 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_2 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_3 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_4 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_5 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_6 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_7 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_8 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_9 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_10 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_11 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_12 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_13 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_14 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_15 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_16 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_17 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_18 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_19 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_20 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_21 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_22 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_23 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_24 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_25 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_26 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_27 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_28 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_29 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_30 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_31 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_32 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_33 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_34 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_35 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_36 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_37 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_38 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_39 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_40 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_41 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_42 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_43 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_44 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_45 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_46 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_47 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xq8_48 bottom_error VB8 VSS VSS npn13G2 Nx=1 selft=0
xbottom_source bottom_error top_collector VDDA VDDA sg13_lv_pmos w=12u l=1u ng=12 $ copy of I(Q0)
xbottom_comp bottom_error VSS cap_cmim w=113u l=113u $ dominant pole, 19 pF, keeps the top loop clear of this one
xbottom_pullup bottom_error BIAS_EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 $ start from above, Q8 discharges fast
xbottom_follower VDDA bottom_error bottom_shift VSS sg13_lv_nmos w=1u l=1u ng=1 $ level shift keeps VCE(Q8) near VBE
xbottom_shift_upper bottom_shift reference bottom_shift_mid VSS sg13_lv_nmos w=1u l=0.3u ng=2 $ IBIAS/6
xbottom_shift_lower bottom_shift_mid reference VSS VSS sg13_lv_nmos w=1u l=2u ng=2
xbottom_driver VSS bottom_shift VB8 VB8 sg13_lv_pmos w=80u l=0.2u ng=8 $ sinks the line current at VSG < VB8
xline_pulldown VB8 enable_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* BUFFER BIAS
* VBP copies the top diode through a low-pass to keep loop transients and Q0
* shot noise out of the buffer and VCM currents.
xvbp_filter top_collector VBP VSS rppd w=0.5u l=50u
xvbp_cap VBP VDDA cap_cmim w=26u l=26u
xvbp_pullup VBP BIAS_EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1

* COMMON-MODE REFERENCE
xcm_source cm_top VBP VDDA VDDA sg13_lv_pmos w=4u l=1u ng=4 $ IBIAS/3
xcm_lift cm_top cm_top cm_level VSS sg13_lv_nmos w=4u l=0.5u ng=1 $ VGS of the follower below
xcm_shift cm_level cm_diode VSS rppd w=0.5u l=95u $ 0.35 V at slow
xcm_replica cm_diode cm_diode VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 $ pair density, 2 uA/um
xcm_top_pulldown cm_top enable_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* COMMON-MODE BUFFER
* The detectors preset about 16 pF of coupled nodes to VCM while DET_RST is high. Fed by
* IBIAS/3 alone, VCM took 1.3 us to rise, and the floating nodes kept the level seen at release.
xcm_follower VDDA cm_top VCM VSS sg13_lv_nmos w=4u l=0.5u ng=1 $ same density as the lift
xcm_sink_upper VCM reference cm_sink_mid VSS sg13_lv_nmos w=2u l=0.3u ng=4 $ IBIAS/3
xcm_sink_lower cm_sink_mid reference VSS VSS sg13_lv_nmos w=2u l=2u ng=4
xcm_cap VCM VSS cap_cmim w=18u l=18u
xcm_pulldown VCM enable_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
