.subckt tiacs INP INN IBIAS CLK PD READY
+ ENVP1 ENVN1 ENVP2 ENVN2 ENVP3 ENVN3 ENVP4 ENVN4 ENVP5 ENVN5 ENVP6 ENVN6 ENVP7 ENVN7 ENVP8 ENVN8
+ VDDA VDDD VSS

* SEQUENCER
xseq CLK PD bias_en cmfb_en det_rst READY VDDD VSS sequencer

* ANALOG CORE
xcore INP INN IBIAS bias_en cmfb_en det_rst
+ ENVP1 ENVN1 ENVP2 ENVN2 ENVP3 ENVN3 ENVP4 ENVN4 ENVP5 ENVN5 ENVP6 ENVN6 ENVP7 ENVN7 ENVP8 ENVN8
+ VDDA VSS core
.ends tiacs
