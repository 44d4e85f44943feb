* IBIAS SOURCE
* The chip's reference is a PMOS mirror on VDDA. In power-down the macro pulls IBIAS up
* to VDDA, so the mirror loses its headroom and stops, as it would on a chip.
.subckt ibias_mirror VDDA OUT
bref ref 0 i = 24u*(temper+273.15)/300.15
xmref ref ref VDDA VDDA sg13_lv_pmos w=20u l=1u
xmout OUT ref VDDA VDDA sg13_lv_pmos w=20u l=1u
.ends ibias_mirror

* ENVELOPE PIN LOADS
.subckt envelope_loads ENVP1 ENVN1 ENVP2 ENVN2 ENVP3 ENVN3 ENVP4 ENVN4 ENVP5 ENVN5 ENVP6 ENVN6 ENVP7 ENVN7 ENVP8 ENVN8 VSS
c1p ENVP1 VSS 0.5p
c1n ENVN1 VSS 0.5p
c2p ENVP2 VSS 0.5p
c2n ENVN2 VSS 0.5p
c3p ENVP3 VSS 0.5p
c3n ENVN3 VSS 0.5p
c4p ENVP4 VSS 0.5p
c4n ENVN4 VSS 0.5p
c5p ENVP5 VSS 0.5p
c5n ENVN5 VSS 0.5p
c6p ENVP6 VSS 0.5p
c6n ENVN6 VSS 0.5p
c7p ENVP7 VSS 0.5p
c7n ENVN7 VSS 0.5p
c8p ENVP8 VSS 0.5p
c8n ENVN8 VSS 0.5p
.ends envelope_loads
