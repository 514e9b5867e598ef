* Board and mixer: ideal bench elements around DUBLA

* off-chip gate inductor, Q 30 at 1.9 GHz; 16 nH tunes out the extracted core's input
.subckt board_lg a b params: lg=16n
l1 a mid {lg}
r1 mid b {2*3.14159265*1.9e9*lg/30}
.ends board_lg

* board Lg of the single-ended variant, shortened by the balun's leakage inductance
.param lg_se=14n

* differential mixer input, 1 pF in parallel with 500 ohm
.subckt mixer_load p n
c1 p n 1p
r1 p n 500
.ends mixer_load
