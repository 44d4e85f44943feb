TIACS idle envelope of all eight detectors woken from power-down, with no tone and with a tap offset

.include cells/bias.sp
.include cells/detector.sp
.include benches/fixture.inc
.include benches/detectors.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save envp1 envn1 envp2 envn2 envp3 envn3 envp4 envn4 envp5 envn5 envp6 envn6 envp7 envn7 envp8 envn8 tap1p tap1n
* The bias line starts from power-down here. At slow, steps of 10 or 20 ns stopped on a time step
* too small in the top loop 145 ns after BIAS_EN, and 5 ns passed, so the limit is 2 ns. A node
* shunt also passed, but drained the held references.
tran 1n 8.6u 0 2n
let env1 = v(envp1) - v(envn1)
let env2 = v(envp2) - v(envn2)
let env3 = v(envp3) - v(envn3)
let env4 = v(envp4) - v(envn4)
let env5 = v(envp5) - v(envn5)
let env6 = v(envp6) - v(envn6)
let env7 = v(envp7) - v(envn7)
let env8 = v(envp8) - v(envn8)
let offset = v(tap1p) - v(tap1n)
wrdata idle.txt env1 env2 env3 env4 env5 env6 env7 env8 offset
.endc
.end
