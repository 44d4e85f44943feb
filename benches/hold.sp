TIACS held envelope reference of all eight detectors, 100 us after release

.include cells/bias.sp
.include cells/detector.sp
.include benches/fixture.inc
.include benches/detectors.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save envp1 envn1 envp2 envn2 envp3 envn3 envp4 envn4 envp5 envn5 envp6 envn6 envp7 envn7 envp8 envn8
* No tone, so a long step carries the hold once the wake-up is over. At slow this step stops as
* the bias line starts (see benches/idle.sp), but the row runs at fast alone.
tran 1n 102u 0 20n
let env1 = v(envp1) - v(envn1)
let env2 = v(envp2) - v(envn2)
let env3 = v(envp3) - v(envn3)
let env4 = v(envp4) - v(envn4)
let env5 = v(envp5) - v(envn5)
let env6 = v(envp6) - v(envn6)
let env7 = v(envp7) - v(envn7)
let env8 = v(envp8) - v(envn8)
wrdata hold.txt env1 env2 env3 env4 env5 env6 env7 env8
.endc
.end
