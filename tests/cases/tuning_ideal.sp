ideal eight-section cascade, section Q 1.4, poles of the ideal channel plan
* KNOWN ANSWER
* Each stage is a buffered series RLC low-pass, H = 1/(s^2 LC + s RC + 1), so its pole and Q are exact.
* The tap best frequencies are those of the ideal channel plan: 100.0 75.6 54.8 41.7 31.7 23.9 17.9 13.3 MHz.

vin in0 0 dc 0 ac 1
e1 d1 0 in0 0 1
r1 d1 m1 980.864
l1 m1 n1 1.8857e-06
c1 n1 0 1p
e1b in1 0 n1 0 1
e2 d2 0 in1 0 1
r2 d2 m2 1406.96
l2 m2 n2 3.87987e-06
c2 n2 0 1p
e2b in2 0 n2 0 1
e3 d3 0 in2 0 1
r3 d3 m3 2026.42
l3 m3 n3 8.04849e-06
c3 n3 0 1p
e3b in3 0 n3 0 1
e4 d4 0 in3 0 1
r4 d4 m4 2726.19
l4 m4 n4 1.45669e-05
c4 n4 0 1p
e4b in4 0 n4 0 1
e5 d5 0 in4 0 1
r5 d5 m5 3667.16
l5 m5 n5 2.63583e-05
c5 n5 0 1p
e5b in5 0 n5 0 1
e6 d6 0 in5 0 1
r6 d6 m6 4942.7
l6 m6 n6 4.78834e-05
c6 n6 0 1p
e6b in6 0 n6 0 1
e7 d7 0 in6 0 1
r7 d7 m7 6648.08
l7 m7 n7 8.6626e-05
c7 n7 0 1p
e7b in7 0 n7 0 1
e8 d8 0 in7 0 1
r8 d8 m8 8951.35
l8 m8 n8 0.000157048
c8 n8 0 1p
e8b in8 0 n8 0 1

.control
set wr_singlescale
set wr_vecnames
ac dec 400 1meg 1g
let tap1 = v(in1)
let tap2 = v(in2)
let tap3 = v(in3)
let tap4 = v(in4)
let tap5 = v(in5)
let tap6 = v(in6)
let tap7 = v(in7)
let tap8 = v(in8)
wrdata tuning.txt tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
.endc
.end
