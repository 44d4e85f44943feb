.subckt cmfb INP INN VCM G VB CMFB_EN VDDA VSS wscale=1

* ENABLE
xinvp enb CMFB_EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xinvn enb CMFB_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xbpn VB CMFB_EN vbl VSS sg13_lv_nmos w=0.3u l=0.13u
xbpp VB enb vbl VDDA sg13_lv_pmos w=0.3u l=0.13u
xbpd vbl enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ keeps the tails off, leaks into VB when on
xgpd G enb VSS VSS sg13_lv_nmos w=1u l=0.13u

* SENSE PAIRS
xm1 VDDA INP tp VSS sg13_lv_nmos w={2u*wscale} l=0.5u
xm2 G VCM tp VSS sg13_lv_nmos w={2u*wscale} l=0.5u
xm3 VDDA INN tn VSS sg13_lv_nmos w={2u*wscale} l=0.5u
xm4 G VCM tn VSS sg13_lv_nmos w={2u*wscale} l=0.5u

* LOAD GATE DIODE
xmsw ds enb VDDA VDDA sg13_lv_pmos w={5u*wscale} l=0.13u
xmd G G ds VDDA sg13_lv_pmos w={6.7u*wscale} l=0.5u $ 20 uA at tap 1, same density as the loads

* TAILS
xqp tp vbl VSS VSS npn13G2 Nx=1 selft=0
xqn tn vbl VSS VSS npn13G2 Nx=1 selft=0

* FIXED DIODE CURRENT
* Four units of standing current in the diode lower the loop gain and raise the gate pole, which
* keeps the tap 1 loop stable with the integrating capacitance to VSS.
xqx1 G vbl VSS VSS npn13G2 Nx=1 selft=0
xqx2 G vbl VSS VSS npn13G2 Nx=1 selft=0
xqx3 G vbl VSS VSS npn13G2 Nx=1 selft=0
xqx4 G vbl VSS VSS npn13G2 Nx=1 selft=0
.ends cmfb
