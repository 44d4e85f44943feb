TIACS placement, tones at channels 1, 3, 5 and 7 through the whole core

.include benches/tones.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TONE LEVELS FROM THE CASCADE
* The operating point has DET_RST high. Each tone is set to 5.53 mV, 10 dB below full scale, at
* its own tap's best frequency.
ac dec 100 2meg 500meg
let tap1 = v(xcore.tap1p) - v(xcore.tap1n)
let gain1 = abs(tap1)
let slope1 = deriv(gain1)
meas ac bf1 when slope1=0 fall=1 from=60meg to=160meg
meas ac peak1 find gain1 at=bf1
let tap3 = v(xcore.tap3p) - v(xcore.tap3n)
let gain3 = abs(tap3)
let slope3 = deriv(gain3)
meas ac bf3 when slope3=0 fall=1 from=33.1meg to=88.3meg
meas ac peak3 find gain3 at=bf3
let tap5 = v(xcore.tap5p) - v(xcore.tap5n)
let gain5 = abs(tap5)
let slope5 = deriv(gain5)
meas ac bf5 when slope5=0 fall=1 from=18.3meg to=48.7meg
meas ac peak5 find gain5 at=bf5
let tap7 = v(xcore.tap7p) - v(xcore.tap7n)
let gain7 = abs(tap7)
let slope7 = deriv(gain7)
meas ac bf7 when slope7=0 fall=1 from=10.1meg to=26.9meg
meas ac peak7 find gain7 at=bf7
wrdata tones_ac.txt tap1 tap3 tap5 tap7
let level1 = 5.534m / peak1
set amp1 = $&level1
set freq1 = $&bf1
alterparam amp1 = $amp1
alterparam freq1 = $freq1
let level2 = 5.534m / peak3
set amp2 = $&level2
set freq2 = $&bf3
alterparam amp2 = $amp2
alterparam freq2 = $freq2
let level3 = 5.534m / peak5
set amp3 = $&level3
set freq3 = $&bf5
alterparam amp3 = $amp3
alterparam freq3 = $freq3
let level4 = 5.534m / peak7
set amp4 = $&level4
set freq4 = $&bf7
alterparam amp4 = $amp4
alterparam freq4 = $freq4

* TONES IN TURN
reset
save envp1 envn1 envp2 envn2 envp3 envn3 envp4 envn4 envp5 envn5 envp6 envn6 envp7 envn7 envp8 envn8
+ xcore.tap1p xcore.tap1n xcore.tap3p xcore.tap3n xcore.tap5p xcore.tap5n xcore.tap7p xcore.tap7n
tran 0.5n 3.6u
let env1 = v(envp1) - v(envn1)
let env2 = v(envp2) - v(envn2)
let env3 = v(envp3) - v(envn3)
let env4 = v(envp4) - v(envn4)
let env5 = v(envp5) - v(envn5)
let env6 = v(envp6) - v(envn6)
let env7 = v(envp7) - v(envn7)
let env8 = v(envp8) - v(envn8)
let tap1 = v(xcore.tap1p) - v(xcore.tap1n)
let tap3 = v(xcore.tap3p) - v(xcore.tap3n)
let tap5 = v(xcore.tap5p) - v(xcore.tap5n)
let tap7 = v(xcore.tap7p) - v(xcore.tap7n)
wrdata tones.txt env1 env2 env3 env4 env5 env6 env7 env8 tap1 tap3 tap5 tap7
.endc
.end
