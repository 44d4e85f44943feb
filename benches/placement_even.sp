TIACS placement, tones at channels 2, 4, 6 and 8 through the whole core

.include benches/tones.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TONE LEVELS FROM THE CASCADE
* The operating point has DET_RST high. Each tone is set to 5.53 mV, 10 dB below full scale, at
* its own tap's best frequency.
ac dec 100 2meg 500meg
let tap2 = v(xcore.tap2p) - v(xcore.tap2n)
let gain2 = abs(tap2)
let slope2 = deriv(gain2)
meas ac bf2 when slope2=0 fall=1 from=44.6meg to=119meg
meas ac peak2 find gain2 at=bf2
let tap4 = v(xcore.tap4p) - v(xcore.tap4n)
let gain4 = abs(tap4)
let slope4 = deriv(gain4)
meas ac bf4 when slope4=0 fall=1 from=24.6meg to=65.6meg
meas ac peak4 find gain4 at=bf4
let tap6 = v(xcore.tap6p) - v(xcore.tap6n)
let gain6 = abs(tap6)
let slope6 = deriv(gain6)
meas ac bf6 when slope6=0 fall=1 from=13.6meg to=36.2meg
meas ac peak6 find gain6 at=bf6
let tap8 = v(xcore.tap8p) - v(xcore.tap8n)
let gain8 = abs(tap8)
let slope8 = deriv(gain8)
meas ac bf8 when slope8=0 fall=1 from=7.5meg to=20meg
meas ac peak8 find gain8 at=bf8
wrdata tones_ac.txt tap2 tap4 tap6 tap8
let level1 = 5.534m / peak2
set amp1 = $&level1
set freq1 = $&bf2
alterparam amp1 = $amp1
alterparam freq1 = $freq1
let level2 = 5.534m / peak4
set amp2 = $&level2
set freq2 = $&bf4
alterparam amp2 = $amp2
alterparam freq2 = $freq2
let level3 = 5.534m / peak6
set amp3 = $&level3
set freq3 = $&bf6
alterparam amp3 = $amp3
alterparam freq3 = $freq3
let level4 = 5.534m / peak8
set amp4 = $&level4
set freq4 = $&bf8
alterparam amp4 = $amp4
alterparam freq4 = $freq4

* TONES IN TURN
reset
save envp1 envn1 envp2 envn2 envp3 envn3 envp4 envn4 envp5 envn5 envp6 envn6 envp7 envn7 envp8 envn8
+ xcore.tap2p xcore.tap2n xcore.tap4p xcore.tap4n xcore.tap6p xcore.tap6n xcore.tap8p xcore.tap8n
tran 0.5n 3.6u
let env1 = v(envp1) - v(envn1)
let env2 = v(envp2) - v(envn2)
let env3 = v(envp3) - v(envn3)
let env4 = v(envp4) - v(envn4)
let env5 = v(envp5) - v(envn5)
let env6 = v(envp6) - v(envn6)
let env7 = v(envp7) - v(envn7)
let env8 = v(envp8) - v(envn8)
let tap2 = v(xcore.tap2p) - v(xcore.tap2n)
let tap4 = v(xcore.tap4p) - v(xcore.tap4n)
let tap6 = v(xcore.tap6p) - v(xcore.tap6n)
let tap8 = v(xcore.tap8p) - v(xcore.tap8n)
wrdata tones.txt env1 env2 env3 env4 env5 env6 env7 env8 tap2 tap4 tap6 tap8
.endc
.end
