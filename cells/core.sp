.subckt core INP INN IBIAS BIAS_EN CMFB_EN DET_RST
+ ENVP1 ENVN1 ENVP2 ENVN2 ENVP3 ENVN3 ENVP4 ENVN4 ENVP5 ENVN5 ENVP6 ENVN6 ENVP7 ENVN7 ENVP8 ENVN8
+ VDDA VSS

* BIAS AND BUFFER
xbias IBIAS BIAS_EN vb1 vb2 vb3 vb4 vb5 vb6 vb7 vb8 vcm vbp VDDA VSS bias
xbuf INP INN tap0p tap0n vcm vbp BIAS_EN VDDA VSS buffer

* SECTIONS, TAP 1 AT 100 MHZ
* wscale keeps one current density as the tails fall by 1.346 a tap. cap is per side, fitted
* from a transistor .ac of the cascade at tt. A detector's load resistors carry their own
* capacitance, so its current must fall more slowly than the section's: each detector sits two
* or three line nodes below its section. ddrop1 (stage 1's load drop, the chain's gain) and
* ddrop4 (stage 4's, the swing it limits at) are fitted from its envelope of a tone 10 dB below
* full scale at tt, slow and fast; tap 1's are set high for the weak tone at fast. cfilter puts
* each offset loop's crossover near BF/3.
xs1 tap0p tap0n tap1p tap1n ENVP1 ENVN1 vb1 vb4 vcm BIAS_EN CMFB_EN DET_RST VDDA VSS section
+ wscale=1.00000 cap=0.91p dscale=0.41008 cfilter=0.3p ddrop1=0.55 ddrop4=0.39
xs2 tap1p tap1n tap2p tap2n ENVP2 ENVN2 vb2 vb5 vcm BIAS_EN CMFB_EN DET_RST VDDA VSS section
+ wscale=0.74294 cap=1.11p dscale=0.30466 cfilter=0.47p ddrop1=0.42 ddrop4=0.32
* Section 3 is the drawn cell. The comment below it holds the parameters that its schematic
* was generated with, and make section3-check compares the two. The drawn cell carries the
* second detector; the line after gives the third detector's parameters for tap 3, which the
* detector benches use until section 3 is redrawn.
xs3 tap2p tap2n tap3p tap3n ENVP3 ENVN3 vb3 vb2 vcm BIAS_EN CMFB_EN DET_RST VDDA VSS section3
* drawn as section wscale=0.55196 cap=1.19p dscale=0.74294 cfilter=0.34p
* schematic detector vb6 wscale=0.22635 bscale=0.55196 cfilter=0.5p drop1=0.39 drop4=0.33
xs4 tap3p tap3n tap4p tap4n ENVP4 ENVN4 vb4 vb6 vcm BIAS_EN CMFB_EN DET_RST VDDA VSS section
+ wscale=0.41008 cap=1.34p dscale=0.22635 cfilter=0.65p ddrop1=0.29 ddrop4=0.28
xs5 tap4p tap4n tap5p tap5n ENVP5 ENVN5 vb5 vb7 vcm BIAS_EN CMFB_EN DET_RST VDDA VSS section
+ wscale=0.30466 cap=1.40p dscale=0.16816 cfilter=0.68p ddrop1=0.25 ddrop4=0.30
xs6 tap5p tap5n tap6p tap6n ENVP6 ENVN6 vb6 vb7 vcm BIAS_EN CMFB_EN DET_RST VDDA VSS section
+ wscale=0.22635 cap=1.45p dscale=0.16816 cfilter=1.3p ddrop1=0.25 ddrop4=0.27
xs7 tap6p tap6n tap7p tap7n ENVP7 ENVN7 vb7 vb8 vcm BIAS_EN CMFB_EN DET_RST VDDA VSS section
+ wscale=0.16816 cap=1.48p dscale=0.12494 cfilter=1.0p ddrop1=0.25 ddrop4=0.29
xs8 tap7p tap7n tap8p tap8n ENVP8 ENVN8 vb8 vb8 vcm BIAS_EN CMFB_EN DET_RST VDDA VSS section
+ wscale=0.12494 cap=1.51p dscale=0.12494 cfilter=1.3p ddrop1=0.25 ddrop4=0.28

* WIRE LOADS
* Base lines and VCM run the length of the cascade, about 40 um a tap in Metal2.
xwvb1 vb1 VSS cparasitic c=8f
xwvb2 vb2 VSS cparasitic c=8f
xwvb3 vb3 VSS cparasitic c=8f
xwvb4 vb4 VSS cparasitic c=8f
xwvb5 vb5 VSS cparasitic c=8f
xwvb6 vb6 VSS cparasitic c=8f
xwvb7 vb7 VSS cparasitic c=8f
xwvb8 vb8 VSS cparasitic c=8f
xwvcm vcm VSS cparasitic c=60f
xwvbp vbp VSS cparasitic c=10f
xwtap0p tap0p VSS cparasitic c=4f
xwtap0n tap0n VSS cparasitic c=4f
xwtap1p tap1p VSS cparasitic c=4f
xwtap1n tap1n VSS cparasitic c=4f
xwtap2p tap2p VSS cparasitic c=4f
xwtap2n tap2n VSS cparasitic c=4f
xwtap3p tap3p VSS cparasitic c=4f
xwtap3n tap3n VSS cparasitic c=4f
xwtap4p tap4p VSS cparasitic c=4f
xwtap4n tap4n VSS cparasitic c=4f
xwtap5p tap5p VSS cparasitic c=4f
xwtap5n tap5n VSS cparasitic c=4f
xwtap6p tap6p VSS cparasitic c=4f
xwtap6n tap6n VSS cparasitic c=4f
xwtap7p tap7p VSS cparasitic c=4f
xwtap7n tap7n VSS cparasitic c=4f
xwbias BIAS_EN VSS cparasitic c=30f
xwcmfb CMFB_EN VSS cparasitic c=30f
xwrst DET_RST VSS cparasitic c=30f
.ends core
