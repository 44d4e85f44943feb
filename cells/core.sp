.subckt core INP INN IBIAS BIAS_EN CMFB_EN DET_RST
+ ENVP1 ENVN1 ENVP2 ENVN2 ENVP3 ENVN3 ENVP4 ENVN4 ENVP5 ENVN5 ENVP6 ENVN6 ENVP7 ENVN7 ENVP8 ENVN8
+ VDDA VSS

* BIAS AND BUFFER
xbias IBIAS BIAS_EN vb1 vb2 vb3 vb4 vb5 vb6 vb7 vb8 vcm vbp VDDA VSS bias
xbuf INP INN tap0p tap0n vcm vbp BIAS_EN VDDA VSS buffer

* SECTIONS, TAP 1 AT 100 MHZ
* wscale keeps one current density as the tails fall by 1.346 a tap. cap is per side, fitted
* from a transistor .ac of the cascade at tt. A detector's load resistors carry their own
* capacitance, so its current must fall more slowly than the section's. The line node and the
* unit counts of each detector (dunits1 for stage 1, dunits for stages 2 and 3, dunits4 for
* stage 4) are set from its envelope of a tone 10 dB below full scale at tt, slow and fast.
* Tap 8 is left 1.4 to 1.9 dB above tap 7 at its own frequency, because a detector has more
* gain below its channel, and tap 8 must still read highest on a 12.5 MHz tone. cfilter keeps
* each offset-loop corner near BF/4.
xs1 tap0p tap0n tap1p tap1n ENVP1 ENVN1 vb1 vb1 vcm BIAS_EN CMFB_EN DET_RST VDDA VSS section
+ wscale=1.00000 cap=0.91p dscale=1.00000 cfilter=0.25p dunits=3 dunits1=3 dunits4=2
xs2 tap1p tap1n tap2p tap2n ENVP2 ENVN2 vb2 vb3 vcm BIAS_EN CMFB_EN DET_RST VDDA VSS section
+ wscale=0.74294 cap=1.11p dscale=0.55196 cfilter=0.19p dunits=3 dunits1=4 dunits4=3
* Section 3 is the drawn cell. The comment below it holds the parameters that its schematic
* was generated with, and make section3-check compares the two.
xs3 tap2p tap2n tap3p tap3n ENVP3 ENVN3 vb3 vb2 vcm BIAS_EN CMFB_EN DET_RST VDDA VSS section3
* drawn as section wscale=0.55196 cap=1.19p dscale=0.74294 cfilter=0.34p dunits=2
xs4 tap3p tap3n tap4p tap4n ENVP4 ENVN4 vb4 vb3 vcm BIAS_EN CMFB_EN DET_RST VDDA VSS section
+ wscale=0.41008 cap=1.34p dscale=0.55196 cfilter=0.34p dunits=3 dunits1=2 dunits4=2
xs5 tap4p tap4n tap5p tap5n ENVP5 ENVN5 vb5 vb5 vcm BIAS_EN CMFB_EN DET_RST VDDA VSS section
+ wscale=0.30466 cap=1.40p dscale=0.30466 cfilter=0.25p dunits=3 dunits1=4 dunits4=3
xs6 tap5p tap5n tap6p tap6n ENVP6 ENVN6 vb6 vb4 vcm BIAS_EN CMFB_EN DET_RST VDDA VSS section
+ wscale=0.22635 cap=1.45p dscale=0.41008 cfilter=0.45p dunits=2 dunits1=2 dunits4=2
xs7 tap6p tap6n tap7p tap7n ENVP7 ENVN7 vb7 vb6 vcm BIAS_EN CMFB_EN DET_RST VDDA VSS section
+ wscale=0.16816 cap=1.48p dscale=0.22635 cfilter=0.34p dunits=3 dunits1=2 dunits4=3
xs8 tap7p tap7n tap8p tap8n ENVP8 ENVN8 vb8 vb6 vcm BIAS_EN CMFB_EN DET_RST VDDA VSS section
+ wscale=0.12494 cap=1.51p dscale=0.22635 cfilter=0.45p dunits=2 dunits1=3 dunits4=3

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
