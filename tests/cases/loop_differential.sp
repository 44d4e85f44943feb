ideal fully differential loop for the differential shunt injection of the offset loop bench
* KNOWN ANSWER
* Each half is the loop of loop_ideal.sp, but the way back crosses over without inverting, so only
* the differential loop is negative: gain 1000, poles at 1 MHz and 1 GHz, 51.9 degrees. The
* common-mode loop is positive. Sources of one sign on both halves leave x and y at zero.

g1p 0 nyp nxp 0 1m
g1n 0 nyn nxn 0 1m
r1p nyp 0 100k
r1n nyn 0 100k
c1p nyp 0 1.5915p
c1n nyn 0 1.5915p
g2p 0 nxp nyn 0 1m
g2n 0 nxn nyp 0 1m
r2p nxp 0 10k
r2n nxn 0 10k
c2p nxp 0 15.915f
c2n nxn 0 15.915f
ixp 0 nxp dc 0 ac 0
ixn nxn 0 dc 0 ac 0
iyp 0 nyp dc 0 ac 0
iyn nyn 0 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
alter ixp acmag=1
alter ixn acmag=1
ac dec 200 1k 100g
let x = v(nxp) - v(nxn)
let y = v(nyp) - v(nyn)
wrdata loop_x.txt x y
alter ixp acmag=0
alter ixn acmag=0
alter iyp acmag=1
alter iyn acmag=1
ac dec 200 1k 100g
let x = v(nxp) - v(nxn)
let y = v(nyp) - v(nyn)
wrdata loop_y.txt x y
.endc
.end
