.subckt section INP INN OUTP OUTN ENVP ENVN VB VBD VCM BIAS_EN CMFB_EN DET_RST VDDA VSS wscale=1 cap=1p
+ dscale=1 cfilter=0.5p ddrop1=0.4 ddrop4=0.4

* P1 INPUT PAIR
xm1p an INP tin VSS sg13_lv_nmos w={48u*wscale} l=0.5u ng=4 $ 1 uA/um in every pair, VGS 0.2 V at ff 125 C
xm1n ap INN tin VSS sg13_lv_nmos w={48u*wscale} l=0.5u ng=4

* PQ POSITIVE FEEDBACK ON A
xmqp an ap tq VSS sg13_lv_nmos w={22u*wscale} l=0.5u ng=2 $ alpha - 1 = 11/21
xmqn ap an tq VSS sg13_lv_nmos w={22u*wscale} l=0.5u ng=2

* PF FEEDBACK FROM B
xmfp ap OUTP tf VSS sg13_lv_nmos w={64u*wscale} l=0.5u ng=4 $ alpha = 32/21, Q 1.4 after drain losses
xmfn an OUTN tf VSS sg13_lv_nmos w={64u*wscale} l=0.5u ng=4

* P5 SECOND INTEGRATOR INPUT
xm5p OUTN ap t5 VSS sg13_lv_nmos w={42u*wscale} l=0.5u ng=4
xm5n OUTP an t5 VSS sg13_lv_nmos w={42u*wscale} l=0.5u ng=4

* P6 SECOND INTEGRATOR FOLLOWER
xm6p OUTP OUTP t6 VSS sg13_lv_nmos w={42u*wscale} l=0.5u ng=4
xm6n OUTN OUTN t6 VSS sg13_lv_nmos w={42u*wscale} l=0.5u ng=4

* LOADS
xlap ap ga VDDA VDDA sg13_lv_pmos w={45.8u*wscale} l=0.5u ng=4 $ 3 uA/um, same density as the CMFB diode
xlan an ga VDDA VDDA sg13_lv_pmos w={45.8u*wscale} l=0.5u ng=4
xlbp OUTP gb VDDA VDDA sg13_lv_pmos w={28.0u*wscale} l=0.5u ng=4
xlbn OUTN gb VDDA VDDA sg13_lv_pmos w={28.0u*wscale} l=0.5u ng=4

* INTEGRATING CAPACITORS
* cap is per side and goes to VSS, because the common-mode loops rely on it as their dominant pole.
xcap ap VSS cap_cmim w={sqrt(cap/1.5m)} l={sqrt(cap/1.5m)}
xcan an VSS cap_cmim w={sqrt(cap/1.5m)} l={sqrt(cap/1.5m)}
xcbp OUTP VSS cap_cmim w={sqrt(cap/1.5m)} l={sqrt(cap/1.5m)}
xcbn OUTN VSS cap_cmim w={sqrt(cap/1.5m)} l={sqrt(cap/1.5m)}

* COMMON-MODE FEEDBACK
xcma ap an VCM ga VB CMFB_EN VDDA VSS cmfb wscale={wscale}
xcmb OUTP OUTN VCM gb VB CMFB_EN VDDA VSS cmfb wscale={wscale}

* DETECTOR
* VBD and dscale give the detector its own line node, two or three below the section's. ddrop1
* trims its small-signal gain and ddrop4 the swing it limits at.
xdet OUTP OUTN ENVP ENVN VBD VCM BIAS_EN DET_RST VDDA VSS detector wscale={dscale} bscale={wscale} cfilter={cfilter}
+ drop1={ddrop1} drop4={ddrop4}

* WIRE LOADS
xwap ap VSS cparasitic c=10f
xwan an VSS cparasitic c=10f
xwbp OUTP VSS cparasitic c=10f
xwbn OUTN VSS cparasitic c=10f
xwga ga VSS cparasitic c=5f
xwgb gb VSS cparasitic c=5f

* P1 TAIL
* Three units over P5 make up the DC gain lost to the drain conductance at A.
xqp1_01 tin VB VSS VSS npn13G2 Nx=1 selft=0
xqp1_02 tin VB VSS VSS npn13G2 Nx=1 selft=0
xqp1_03 tin VB VSS VSS npn13G2 Nx=1 selft=0
xqp1_04 tin VB VSS VSS npn13G2 Nx=1 selft=0
xqp1_05 tin VB VSS VSS npn13G2 Nx=1 selft=0
xqp1_06 tin VB VSS VSS npn13G2 Nx=1 selft=0
xqp1_07 tin VB VSS VSS npn13G2 Nx=1 selft=0
xqp1_08 tin VB VSS VSS npn13G2 Nx=1 selft=0
xqp1_09 tin VB VSS VSS npn13G2 Nx=1 selft=0
xqp1_10 tin VB VSS VSS npn13G2 Nx=1 selft=0
xqp1_11 tin VB VSS VSS npn13G2 Nx=1 selft=0
xqp1_12 tin VB VSS VSS npn13G2 Nx=1 selft=0
xqp1_13 tin VB VSS VSS npn13G2 Nx=1 selft=0
xqp1_14 tin VB VSS VSS npn13G2 Nx=1 selft=0
xqp1_15 tin VB VSS VSS npn13G2 Nx=1 selft=0
xqp1_16 tin VB VSS VSS npn13G2 Nx=1 selft=0
xqp1_17 tin VB VSS VSS npn13G2 Nx=1 selft=0
xqp1_18 tin VB VSS VSS npn13G2 Nx=1 selft=0
xqp1_19 tin VB VSS VSS npn13G2 Nx=1 selft=0
xqp1_20 tin VB VSS VSS npn13G2 Nx=1 selft=0
xqp1_21 tin VB VSS VSS npn13G2 Nx=1 selft=0
xqp1_22 tin VB VSS VSS npn13G2 Nx=1 selft=0
xqp1_23 tin VB VSS VSS npn13G2 Nx=1 selft=0
xqp1_24 tin VB VSS VSS npn13G2 Nx=1 selft=0

* PQ TAIL
xqpq_01 tq VB VSS VSS npn13G2 Nx=1 selft=0
xqpq_02 tq VB VSS VSS npn13G2 Nx=1 selft=0
xqpq_03 tq VB VSS VSS npn13G2 Nx=1 selft=0
xqpq_04 tq VB VSS VSS npn13G2 Nx=1 selft=0
xqpq_05 tq VB VSS VSS npn13G2 Nx=1 selft=0
xqpq_06 tq VB VSS VSS npn13G2 Nx=1 selft=0
xqpq_07 tq VB VSS VSS npn13G2 Nx=1 selft=0
xqpq_08 tq VB VSS VSS npn13G2 Nx=1 selft=0
xqpq_09 tq VB VSS VSS npn13G2 Nx=1 selft=0
xqpq_10 tq VB VSS VSS npn13G2 Nx=1 selft=0
xqpq_11 tq VB VSS VSS npn13G2 Nx=1 selft=0

* PF TAIL
xqpf_01 tf VB VSS VSS npn13G2 Nx=1 selft=0
xqpf_02 tf VB VSS VSS npn13G2 Nx=1 selft=0
xqpf_03 tf VB VSS VSS npn13G2 Nx=1 selft=0
xqpf_04 tf VB VSS VSS npn13G2 Nx=1 selft=0
xqpf_05 tf VB VSS VSS npn13G2 Nx=1 selft=0
xqpf_06 tf VB VSS VSS npn13G2 Nx=1 selft=0
xqpf_07 tf VB VSS VSS npn13G2 Nx=1 selft=0
xqpf_08 tf VB VSS VSS npn13G2 Nx=1 selft=0
xqpf_09 tf VB VSS VSS npn13G2 Nx=1 selft=0
xqpf_10 tf VB VSS VSS npn13G2 Nx=1 selft=0
xqpf_11 tf VB VSS VSS npn13G2 Nx=1 selft=0
xqpf_12 tf VB VSS VSS npn13G2 Nx=1 selft=0
xqpf_13 tf VB VSS VSS npn13G2 Nx=1 selft=0
xqpf_14 tf VB VSS VSS npn13G2 Nx=1 selft=0
xqpf_15 tf VB VSS VSS npn13G2 Nx=1 selft=0
xqpf_16 tf VB VSS VSS npn13G2 Nx=1 selft=0
xqpf_17 tf VB VSS VSS npn13G2 Nx=1 selft=0
xqpf_18 tf VB VSS VSS npn13G2 Nx=1 selft=0
xqpf_19 tf VB VSS VSS npn13G2 Nx=1 selft=0
xqpf_20 tf VB VSS VSS npn13G2 Nx=1 selft=0
xqpf_21 tf VB VSS VSS npn13G2 Nx=1 selft=0
xqpf_22 tf VB VSS VSS npn13G2 Nx=1 selft=0
xqpf_23 tf VB VSS VSS npn13G2 Nx=1 selft=0
xqpf_24 tf VB VSS VSS npn13G2 Nx=1 selft=0
xqpf_25 tf VB VSS VSS npn13G2 Nx=1 selft=0
xqpf_26 tf VB VSS VSS npn13G2 Nx=1 selft=0
xqpf_27 tf VB VSS VSS npn13G2 Nx=1 selft=0
xqpf_28 tf VB VSS VSS npn13G2 Nx=1 selft=0
xqpf_29 tf VB VSS VSS npn13G2 Nx=1 selft=0
xqpf_30 tf VB VSS VSS npn13G2 Nx=1 selft=0
xqpf_31 tf VB VSS VSS npn13G2 Nx=1 selft=0
xqpf_32 tf VB VSS VSS npn13G2 Nx=1 selft=0

* P5 TAIL
xqp5_01 t5 VB VSS VSS npn13G2 Nx=1 selft=0
xqp5_02 t5 VB VSS VSS npn13G2 Nx=1 selft=0
xqp5_03 t5 VB VSS VSS npn13G2 Nx=1 selft=0
xqp5_04 t5 VB VSS VSS npn13G2 Nx=1 selft=0
xqp5_05 t5 VB VSS VSS npn13G2 Nx=1 selft=0
xqp5_06 t5 VB VSS VSS npn13G2 Nx=1 selft=0
xqp5_07 t5 VB VSS VSS npn13G2 Nx=1 selft=0
xqp5_08 t5 VB VSS VSS npn13G2 Nx=1 selft=0
xqp5_09 t5 VB VSS VSS npn13G2 Nx=1 selft=0
xqp5_10 t5 VB VSS VSS npn13G2 Nx=1 selft=0
xqp5_11 t5 VB VSS VSS npn13G2 Nx=1 selft=0
xqp5_12 t5 VB VSS VSS npn13G2 Nx=1 selft=0
xqp5_13 t5 VB VSS VSS npn13G2 Nx=1 selft=0
xqp5_14 t5 VB VSS VSS npn13G2 Nx=1 selft=0
xqp5_15 t5 VB VSS VSS npn13G2 Nx=1 selft=0
xqp5_16 t5 VB VSS VSS npn13G2 Nx=1 selft=0
xqp5_17 t5 VB VSS VSS npn13G2 Nx=1 selft=0
xqp5_18 t5 VB VSS VSS npn13G2 Nx=1 selft=0
xqp5_19 t5 VB VSS VSS npn13G2 Nx=1 selft=0
xqp5_20 t5 VB VSS VSS npn13G2 Nx=1 selft=0
xqp5_21 t5 VB VSS VSS npn13G2 Nx=1 selft=0

* P6 TAIL
xqp6_01 t6 VB VSS VSS npn13G2 Nx=1 selft=0
xqp6_02 t6 VB VSS VSS npn13G2 Nx=1 selft=0
xqp6_03 t6 VB VSS VSS npn13G2 Nx=1 selft=0
xqp6_04 t6 VB VSS VSS npn13G2 Nx=1 selft=0
xqp6_05 t6 VB VSS VSS npn13G2 Nx=1 selft=0
xqp6_06 t6 VB VSS VSS npn13G2 Nx=1 selft=0
xqp6_07 t6 VB VSS VSS npn13G2 Nx=1 selft=0
xqp6_08 t6 VB VSS VSS npn13G2 Nx=1 selft=0
xqp6_09 t6 VB VSS VSS npn13G2 Nx=1 selft=0
xqp6_10 t6 VB VSS VSS npn13G2 Nx=1 selft=0
xqp6_11 t6 VB VSS VSS npn13G2 Nx=1 selft=0
xqp6_12 t6 VB VSS VSS npn13G2 Nx=1 selft=0
xqp6_13 t6 VB VSS VSS npn13G2 Nx=1 selft=0
xqp6_14 t6 VB VSS VSS npn13G2 Nx=1 selft=0
xqp6_15 t6 VB VSS VSS npn13G2 Nx=1 selft=0
xqp6_16 t6 VB VSS VSS npn13G2 Nx=1 selft=0
xqp6_17 t6 VB VSS VSS npn13G2 Nx=1 selft=0
xqp6_18 t6 VB VSS VSS npn13G2 Nx=1 selft=0
xqp6_19 t6 VB VSS VSS npn13G2 Nx=1 selft=0
xqp6_20 t6 VB VSS VSS npn13G2 Nx=1 selft=0
xqp6_21 t6 VB VSS VSS npn13G2 Nx=1 selft=0
.ends section

