ideal two-stage negative loop for the shunt-injection phase margin
* KNOWN ANSWER
* x drives y through gm1 = 1 mS into 100 kohm || 1.59 pF (pole 1 MHz, gain 100),
* y drives x back through gm2 = 1 mS, inverted, into 10 kohm || 15.9 fF (pole 1 GHz, gain 10).
* Loop gain 1000 with poles at 1 MHz and 1 GHz: unity at 786 MHz, phase margin 51.9 degrees.

g1 0 ny nx 0 1m
r1 ny 0 100k
c1 ny 0 1.5915p
g2 nx 0 ny 0 1m
r2 nx 0 10k
c2 nx 0 15.915f
ix 0 nx dc 0 ac 0
iy 0 ny dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
alter ix acmag=1
ac dec 200 1k 100g
let x = v(nx)
let y = v(ny)
wrdata loop_x.txt x y
alter ix acmag=0
alter iy acmag=1
ac dec 200 1k 100g
let x = v(nx)
let y = v(ny)
wrdata loop_y.txt x y
.endc
.end
