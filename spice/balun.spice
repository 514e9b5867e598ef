* DUBLA on-chip balun, hand-written lumped model of a stacked transformer

* Like the coils, each winding is an ideal L with a series R for Q 8 at
* 1.9 GHz and 15 fF of substrate capacitance per nH at each end. The
* primary sits on metal5 above a metal4 secondary, so the secondary
* shields part of it; we keep the coils' rule for both windings anyway,
* which errs on the side of too much capacitance.
* kpri and cwind are estimates from geometry; make balun reruns the path with each moved
.subckt balun pri_hot pri_cold sec_p sec_n sec_ct sub kpri=0.73 cwind=800f
.param w0={2*3.14159265*1.9e9}

* primary, about 3 turns
.param lpri=2.5n

* each half of the centre-tapped secondary, about 2 turns
.param lhalf=1.5n

* coupling of the two interleaved halves
.param khalf=0.75

* coupling of the primary to each half; the whole secondary then sees
* kpri*sqrt(2/(1+khalf)) = 0.78, within what a stacked pair gives (kpri 0.73)

* The whole secondary is 2*lhalf*(1+khalf) = 5.25 nH, a turns ratio of
* 1.45. The inductance matrix stays positive definite while
* khalf > 2*kpri^2 - 1 = 0.07.
.param lsec={2*lhalf*(1+khalf)}

* Metal5 over metal4 gives 68 aF/um2. The primary is offset by half a
* pitch over the secondary's turns, which leaves about 9000 um2 of
* overlap plus edge coupling (cwind 800 fF).

* primary winding
lp pri_hot pmid {lpri}
rp pmid pri_cold {w0*lpri/8}
cph pri_hot sub {15e-6*lpri}
cpc pri_cold sub {15e-6*lpri}

* Each half carries half the loss of the whole secondary. A series R of
* w0*lhalf/8 would credit the mutual inductance of the halves with no
* loss and give the secondary a Q of 14.
la sec_p amid {lhalf}
ra amid sec_ct {w0*lsec/16}
lb sec_ct bmid {lhalf}
rb bmid sec_n {w0*lsec/16}

* the secondary's substrate capacitance as two pi sections, a quarter at
* each end and half at the tap
csp sec_p sub {15e-6*lsec/2}
cst sec_ct sub {15e-6*lsec}
csn sec_n sub {15e-6*lsec/2}

* dots at pri_hot, sec_p and the tap end of the lower half
kpa lp la {kpri}
kpb lp lb {kpri}
kab la lb {khalf}

* interwinding capacitance, pri_hot over sec_p and pri_cold over sec_n
cwh pri_hot sec_p {cwind/2}
cwc pri_cold sec_n {cwind/2}

* Resonating MIM across the primary, about 1.8 pF, part of the IP. It
* cancels the shunt reactance left at the pad by the magnetising
* inductance and the board Lg.
xmim pri_hot pri_cold sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends balun
