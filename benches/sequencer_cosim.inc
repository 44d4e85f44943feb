.subckt sequencer_cosim CLK PD BIAS_EN CMFB_EN DET_RST READY VDD VSS

* INPUT BRIDGES
ainputs [%vd(CLK VSS) %vd(PD VSS)] [clock_d pd_d] sequencer_adc
.model sequencer_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* LOGIC IN ICARUS
* delay stands in for the clock-to-output time of the kit's flops.
acore [clock_d pd_d] [bias_d cmfb_d reset_d ready_d] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_logic.vvp"] delay=0.2n

* OUTPUT BRIDGES
aoutputs [bias_d cmfb_d reset_d ready_d] [bias_a cmfb_a reset_a ready_a] sequencer_dac
.model sequencer_dac dac_bridge out_low=0 out_high={vdd} t_rise=0.15n t_fall=0.15n

* OUTPUT BUFFERS
* The same cells as the output buffers of the synthesised netlist.
xbias  BIAS_EN bias_a  VDD VSS sg13g2_buf_4
xcmfb  CMFB_EN cmfb_a  VDD VSS sg13g2_buf_4
xreset DET_RST reset_a VDD VSS sg13g2_buf_4
xready READY   ready_a VDD VSS sg13g2_buf_8

.ends sequencer_cosim
