Differential RLC of known resonance for the RF measures
* 20 ohm in series on each side, a parallel RLC (400 ohm, 4 nH, 1.754 pF) across the outputs
* and 0.5 pF from each output to ground, so the common mode differs from the differential one

.param rser=20 rdiff=400 ldiff=4n cdiff=1.754p ccm=0.5p

* four single-ended ports, 50 ohm each
vp1 s1 0 dc 0 ac 0
vp2 s2 0 dc 0 ac 0
vp3 s3 0 dc 0 ac 0
vp4 s4 0 dc 0 ac 0
rp1 s1 p1 50
rp2 s2 p2 50
rp3 s3 p3 50
rp4 s4 p4 50

* network
rsp p1 p3 {rser}
rsn p2 p4 {rser}
rd p3 p4 {rdiff}
ld p3 p4 {ldiff}
cd p3 p4 {cdiff}
ccp p3 0 {ccm}
ccn p4 0 {ccm}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* port runs
alter vp1 ac = 1
ac lin 401 0.1e9 4.1e9
alter vp1 ac = 0
alter vp2 ac = 1
ac lin 401 0.1e9 4.1e9
alter vp2 ac = 0
alter vp3 ac = 1
ac lin 401 0.1e9 4.1e9
alter vp3 ac = 0
alter vp4 ac = 1
ac lin 401 0.1e9 4.1e9
alter vp4 ac = 0
let v11 = ac1.v(p1)
let v21 = ac1.v(p2)
let v31 = ac1.v(p3)
let v41 = ac1.v(p4)
let v12 = ac2.v(p1)
let v22 = ac2.v(p2)
let v32 = ac2.v(p3)
let v42 = ac2.v(p4)
let v13 = ac3.v(p1)
let v23 = ac3.v(p2)
let v33 = ac3.v(p3)
let v43 = ac3.v(p4)
let v14 = ac4.v(p1)
let v24 = ac4.v(p2)
let v34 = ac4.v(p3)
let v44 = ac4.v(p4)
wrdata sp.dat v11 v21 v31 v41 v12 v22 v32 v42 v13 v23 v33 v43 v14 v24 v34 v44

* gain from the differential EMF, outputs open
alter rp3 r = 1e12
alter rp4 r = 1e12
alter vp1 ac = 0.5
alter vp2 ac = -0.5
ac lin 401 0.1e9 4.1e9
let g = v(p3) - v(p4)
wrdata gain.dat g

* noise of the differential output against the EMF
noise v(p3, p4) vp1 lin 41 1.5e9 2.3e9
setplot previous
wrdata noise.dat onoise_spectrum
.endc
.end
