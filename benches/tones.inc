.include cells/core.sp
.include cells/bias.sp
.include cells/buffer.sp
.include cells/section.sp
.include cells/section3.sp
.include cells/cmfb.sp
.include cells/detector.sp
.include benches/fixture.inc

* Sparse and not KLU: with KLU the operating point of the whole core at slow stopped after gmin
* and source stepping, with the bias cell's top loop diverging; Sparse finds it.
.option sparse

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
xmirror vdda ibias ibias_mirror

* CONTROLS, MACRO AWAKE
vbias_en bias_en 0 {vdd}
vcmfb_en cmfb_en 0 {vdd}
vdet_rst rst_src 0 pwl(0 {vdd} 300n {vdd} 301n 0)
rdet_rst rst_src det_rst 50

* FOUR TONES, ONE AFTER THE OTHER
* Each tone's amplitude and frequency are set in the control block from the .ac run. Tone 1 runs
* through reset and 0.825 us past the release, tones 2 and 3 0.775 us each and tone 4, the lowest
* channel with the slowest envelope, 0.925 us. Every gate ends on a flat segment, because pwl() in
* a B source carries its last slope on past its last point.
.param amp1=0 amp2=0 amp3=0 amp4=0 freq1=100meg freq2=55meg freq3=30meg freq4=17meg
vac sp sp_tone dc 0 ac 1
bsp sp_tone 0 v = {amp1} * pwl(time, 0,1, 1.125u,1, 1.127u,0, 3.6u,0) * sin(2*pi*{freq1}*time)
+ + {amp2} * pwl(time, 0,0, 1.125u,0, 1.127u,1, 1.9u,1, 1.902u,0, 3.6u,0) * sin(2*pi*{freq2}*time)
+ + {amp3} * pwl(time, 0,0, 1.9u,0, 1.902u,1, 2.675u,1, 2.677u,0, 3.6u,0) * sin(2*pi*{freq3}*time)
+ + {amp4} * pwl(time, 0,0, 2.675u,0, 2.677u,1, 3.6u,1) * sin(2*pi*{freq4}*time)
bsn sn 0 v = -v(sp)
rsp sp inp 50
rsn sn inn 50

* DEVICE UNDER TEST
xcore inp inn ibias bias_en cmfb_en det_rst
+ envp1 envn1 envp2 envn2 envp3 envn3 envp4 envn4 envp5 envn5 envp6 envn6 envp7 envn7 envp8 envn8
+ vdda 0 core
xload envp1 envn1 envp2 envn2 envp3 envn3 envp4 envn4 envp5 envn5 envp6 envn6 envp7 envn7 envp8 envn8 0 envelope_loads
