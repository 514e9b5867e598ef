* Passive stand-in for the single-ended variant's RF path, under the names that the rf_se bench uses
* The bench runs on it with every other include empty. tests/test_three_port.py holds the same
* network as a nodal model and must be changed with it.

.param vdd=1.8
.param lg_se=2n

* primary 2 nH, secondary halves 1 nH each, Q 8 at 1.9 GHz; 40 fF from the primary's hot end to sec_p
* makes the two halves unequal
.subckt balun pri_hot pri_cold sec_p sec_n sec_ct sub
lp pri_hot xp 2n
rp xp pri_cold 2.984513
la sec_p xa 1n
ra xa sec_ct 1.492257
lb sec_ct xb 1n
rb xb sec_n 1.492257
kpa lp la 0.75
kpb lp lb 0.75
kab la lb 0.8
cx pri_hot sec_p 40f
.ends balun

* 20 ohm from each gate to its output and a capacitor across the outputs that grows with the code
.subckt lna_core rfp rfn outp outn sp sn ibias en vdd vss
rcorep rfp outp 20
rcoren rfn outn 20
.ends lna_core

* each bit's capacitor is switched in by its bit line at half the supply
* A B-source conductance, because ngspice's sw element is open in .ac whatever its control.
.subckt cap_bank outp outn b0 b1 b2 b3 vdd vss
cfixed outp outn 100f
c0 outp x0 30f
b0 x0 outn i=v(x0, outn) * (v(b0, vss) > {vdd/2} ? 1e6 : 1e-12)
c1 outp x1 60f
b1 x1 outn i=v(x1, outn) * (v(b1, vss) > {vdd/2} ? 1e6 : 1e-12)
c2 outp x2 120f
b2 x2 outn i=v(x2, outn) * (v(b2, vss) > {vdd/2} ? 1e6 : 1e-12)
c3 outp x3 240f
b3 x3 outn i=v(x3, outn) * (v(b3, vss) > {vdd/2} ? 1e6 : 1e-12)
.ends cap_bank

* coils, bias and detector drop out
.subckt coil_ls a b
.ends coil_ls

.subckt coil_load a b params: lscale=1
.ends coil_load

.subckt bias ilna idet bias_ok en vdd vss
.ends bias

.subckt detector outp outn det_en ibias vdet vdd vss
.ends detector

.subckt board_lg a b params: lg=16n
l1 a mid {lg}
r1 mid b {2*3.14159265*1.9e9*lg/30}
.ends board_lg

.subckt mixer_load p n
c1 p n 1p
r1 p n 500
.ends mixer_load
