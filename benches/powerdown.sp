TIACS power-down current, synthesised sequencer on kit cells, clock running

.include cells/tiacs.sp
.include cells/core.sp
.include cells/bias.sp
.include cells/buffer.sp
.include cells/section.sp
.include cells/section3.sp
.include cells/cmfb.sp
.include cells/detector.sp
.include build/rtl/sequencer.spice
.include benches/fixture.inc

* A 100 Gohm shunt on every node lets the power-down operating point converge. In power-down
* every detector's held reference hangs on a switch that barely conducts, and eight of them stop
* gmin stepping. The shunt moves a held level by under 10 uV in these runs.
.option rshunt=1e11

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vmirror vmirror 0 {vdd}
xmirror vmirror ibias_src ibias_mirror
vibias ibias_src ibias 0

* CLOCK RUNNING, PD HELD HIGH
vclk clk_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 9.8n 20n)
rclk clk_src clk 50
vpd pd_src 0 dc {vdd}
rpd pd_src pd 50

* INPUT AT REST
rsp 0 inp 50
rsn 0 inn 50

* DEVICE UNDER TEST
xdut inp inn ibias clk pd ready
+ envp1 envn1 envp2 envn2 envp3 envn3 envp4 envn4 envp5 envn5 envp6 envn6 envp7 envn7 envp8 envn8
+ vdda vddd 0 tiacs
cready ready 0 0.5p
xload envp1 envn1 envp2 envn2 envp3 envn3 envp4 envn4 envp5 envn5 envp6 envn6 envp7 envn7 envp8 envn8 0 envelope_loads

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdda) i(vddd) i(vibias)
* The operating point is not trusted here: a failed one silently becomes a transient one.
tran 0.1n 400n
let current = -i(vdda) - i(vddd) + i(vibias)
wrdata powerdown.txt current
.endc
.end
