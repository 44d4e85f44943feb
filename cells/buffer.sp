.subckt buffer INP INN OUTP OUTN VCM VBP BIAS_EN VDDA VSS

* ENABLE
xenable_p enable_b BIAS_EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
xenable_n enable_b BIAS_EN VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1

* INPUT COUPLING
xcouple_p INP gate_p cap_cmim w=36u l=36u $ 2 pF
xcouple_n INN gate_n cap_cmim w=36u l=36u
xbias_p gate_p input_bias VSS rppd w=0.5u l=200u $ 100 kohm, corner 0.8 MHz
xbias_n gate_n input_bias VSS rppd w=0.5u l=200u

* FOLLOWERS
* Resistor loads are used instead of PMOS current sources because they add
* less noise current for the same headroom. A switch at each end leaves two off
* devices in series in power-down.
xload_switch_p load_p enable_b VDDA VDDA sg13_lv_pmos w=40u l=0.13u ng=8
xload_p load_p OUTP VSS rppd w=2u l=33.5u $ 4.3 kohm, 109 uA at tt, 22 uA given to the detectors
xfollower_p foot_p gate_p OUTP OUTP sg13_lv_pmos w=160u l=0.13u ng=32
xfoot_switch_p foot_p BIAS_EN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 $ second off device in power-down
xload_switch_n load_n enable_b VDDA VDDA sg13_lv_pmos w=40u l=0.13u ng=8
xload_n load_n OUTN VSS rppd w=2u l=33.5u
xfollower_n foot_n gate_n OUTN OUTN sg13_lv_pmos w=160u l=0.13u ng=32
xfoot_switch_n foot_n BIAS_EN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8

* REPLICA
xreplica_switch replica_supply enable_b VDDA VDDA sg13_lv_pmos w=0.67u l=0.13u ng=1
xreplica_load replica_supply replica_out VSS rppd w=0.5u l=450u $ 1/60 of a follower
xreplica_follower VSS input_bias replica_out replica_out sg13_lv_pmos w=2.67u l=0.13u ng=1

* COMMON-MODE AMPLIFIER
xamp_switch amp_supply enable_b VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
xamp_bias_source amp_bias VBP amp_supply VDDA sg13_lv_pmos w=2u l=1u ng=2
xamp_bias_diode amp_bias amp_bias VSS VSS sg13_lv_nmos w=2u l=1u ng=2
xamp_tail amp_tail amp_bias VSS VSS sg13_lv_nmos w=2u l=1u ng=2
xamp_in_ref amp_mirror VCM amp_tail VSS sg13_lv_nmos w=2u l=0.5u ng=1
xamp_in_fb amp_out replica_out amp_tail VSS sg13_lv_nmos w=2u l=0.5u ng=1
xamp_load_diode amp_mirror amp_mirror VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1
xamp_load amp_out amp_mirror VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1
xamp_comp amp_out VSS cap_cmim w=12u l=12u $ dominant pole
xshift_follower VDDA amp_out input_bias VSS sg13_lv_nmos w=1u l=0.5u ng=1
xshift_sink input_bias amp_bias VSS VSS sg13_lv_nmos w=1u l=1u ng=1
xbias_pulldown input_bias enable_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xamp_pulldown amp_out enable_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ else the level shifter fights the pull-down

.ends
