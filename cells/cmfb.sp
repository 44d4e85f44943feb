.subckt cmfb INP INN VCM G VB CMFB_EN VDDA VSS wscale=1

* ENABLE
xinvp enb CMFB_EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xinvn enb CMFB_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xbpn VB CMFB_EN vbl VSS sg13_lv_nmos w=1u l=0.13u $ wide, keeps the base-current drop under 0.1 mV
xbpp VB enb vbl VDDA sg13_lv_pmos w=1u l=0.13u
xbpd vbl enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, its leakage loads VB while enabled
xgpd G enb VSS VSS sg13_lv_nmos w=1u l=0.13u

* SENSE PAIRS
xm1 sd INP tp VSS sg13_lv_nmos w={2u*wscale} l=0.5u
xm2 G VCM tp VSS sg13_lv_nmos w={2u*wscale} l=0.5u
xm3 sd INN tn VSS sg13_lv_nmos w={2u*wscale} l=0.5u
xm4 G VCM tn VSS sg13_lv_nmos w={2u*wscale} l=0.5u

* LOAD GATE DIODE
* Both diode branches are switched off with the loop. A node pair at VDDA turns the sense
* devices on, and they would otherwise feed the grounded G through the reference devices.
xmd dd G VDDA VDDA sg13_lv_pmos w={6.7u*wscale} l=0.5u $ 20 uA at tap 1, same density as the loads
xmsw G enb dd VDDA sg13_lv_pmos w={5u*wscale} l=0.13u
xms sd sd ss VDDA sg13_lv_pmos w={1.34u*wscale} l=0.5u $ holds the sense drains near G
xmss ss enb VDDA VDDA sg13_lv_pmos w={1u*wscale} l=0.13u

* TAILS
xqp tp vbl VSS VSS npn13G2 Nx=1 selft=0
xqn tn vbl VSS VSS npn13G2 Nx=1 selft=0

* STANDING DIODE CURRENT
* Four units in the diode lower the loop gain and raise the pole at G together, which keeps
* the tap 1 loop stable with the capacitors to VSS.
xqx1 G vbl VSS VSS npn13G2 Nx=1 selft=0
xqx2 G vbl VSS VSS npn13G2 Nx=1 selft=0
xqx3 G vbl VSS VSS npn13G2 Nx=1 selft=0
xqx4 G vbl VSS VSS npn13G2 Nx=1 selft=0
.ends cmfb
