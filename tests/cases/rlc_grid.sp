Series RLC resonant at 1.9 GHz, on the rf bench's sweeps and between two points of a plain one
* one 50 ohm port, then 40 ohm, 20 nH and the capacitance that tunes them to 1.9 GHz

.param rser=40 lser=20n cser=0.350835123415297p

vp s 0 dc 0 ac 1
rp s p 50
r1 p a {rser}
l1 a b {lser}
c1 b 0 {cser}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=10

* 100 points a decade from 99.71 MHz, which straddle 1.9 GHz
ac dec 100 99.71e6 10.3e9
let v11 = v(p)
wrdata grid.dat v11

* the rf bench's sweep and noise points
ac dec 100 99.71341745e6 10.20360437e9
let v11 = v(p)
wrdata held.dat v11
noise v(p) vp dec 50 1.580351165e9 2.289568287e9
setplot previous
wrdata noise.dat onoise_spectrum

* a run of one point
ac lin 1 1.9e9 1.9e9
let v11 = v(p)
wrdata point.dat v11
.endc
.end
