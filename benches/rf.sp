DUBLA rf bench: four-port S-parameters, gain and noise of the RF path at every bank code

.include spice/coils.spice
.include benches/board.spice
.param lscale=1
.param bit0=0 bit1=0 bit2=0 bit3=0

* One copy of the RF path with its board parts. The bench holds nine copies
* (four port runs with the mixer load, four without it, and the gain run) so
* that a single AC sweep per code gives every vector in one plot.
.subckt rf_path inp inn outp outn b0 b1 b2 b3 vdd vss
xpath inp inn outp outn b0 b1 b2 b3 vdd vss rf_path_bare
xmixer outp outn mixer_load
.ends rf_path

* the same without the mixer load, for the core's own two-port
.subckt rf_path_bare inp inn outp outn b0 b1 b2 b3 vdd vss
xlgp inp rfp board_lg
xlgn inn rfn board_lg
xcore rfp rfn outp outn sp sn ilna vdd vdd vss lna_core
xbank outp outn b0 b1 b2 b3 vdd vss cap_bank
xlsp sp vss coil_ls
xlsn sn vss coil_ls
xldp outp vdd coil_load lscale={lscale}
xldn outn vdd coil_load lscale={lscale}

* bias cell, and the detector switched off as in receive
xbias ilna idet bias_ok vdd vdd vss bias
xdet outp outn vss idet vdet vdd vss detector

.ends rf_path_bare

vdd vdd 0 {vdd}
vb0 b0 0 {bit0*vdd}
vb1 b1 0 {bit1*vdd}
vb2 b2 0 {bit2*vdd}
vb3 b3 0 {bit3*vdd}

* port runs: copy j has port j driven with 1 V behind 50 ohm
x1 p11 p21 p31 p41 b0 b1 b2 b3 vdd 0 rf_path
x2 p12 p22 p32 p42 b0 b1 b2 b3 vdd 0 rf_path
x3 p13 p23 p33 p43 b0 b1 b2 b3 vdd 0 rf_path
x4 p14 p24 p34 p44 b0 b1 b2 b3 vdd 0 rf_path

* the same port runs with the mixer load outside the two-port
x5 q11 q21 q31 q41 b0 b1 b2 b3 vdd 0 rf_path_bare
x6 q12 q22 q32 q42 b0 b1 b2 b3 vdd 0 rf_path_bare
x7 q13 q23 q33 q43 b0 b1 b2 b3 vdd 0 rf_path_bare
x8 q14 q24 q34 q44 b0 b1 b2 b3 vdd 0 rf_path_bare
vs11 s11 0 dc 0 ac 1
vs21 s21 0 dc 0 ac 0
vs31 s31 0 dc {vdd} ac 0
vs41 s41 0 dc {vdd} ac 0
vs12 s12 0 dc 0 ac 0
vs22 s22 0 dc 0 ac 1
vs32 s32 0 dc {vdd} ac 0
vs42 s42 0 dc {vdd} ac 0
vs13 s13 0 dc 0 ac 0
vs23 s23 0 dc 0 ac 0
vs33 s33 0 dc {vdd} ac 1
vs43 s43 0 dc {vdd} ac 0
vs14 s14 0 dc 0 ac 0
vs24 s24 0 dc 0 ac 0
vs34 s34 0 dc {vdd} ac 0
vs44 s44 0 dc {vdd} ac 1
rs11 s11 p11 50
rs21 s21 p21 50
rs31 s31 p31 50
rs41 s41 p41 50
rs12 s12 p12 50
rs22 s22 p22 50
rs32 s32 p32 50
rs42 s42 p42 50
rs13 s13 p13 50
rs23 s23 p23 50
rs33 s33 p33 50
rs43 s43 p43 50
rs14 s14 p14 50
rs24 s24 p24 50
rs34 s34 p34 50
rs44 s44 p44 50
rt11 s11 q11 50
rt21 s21 q21 50
rt31 s31 q31 50
rt41 s41 q41 50
rt12 s12 q12 50
rt22 s22 q22 50
rt32 s32 q32 50
rt42 s42 q42 50
rt13 s13 q13 50
rt23 s23 q23 50
rt33 s33 q33 50
rt43 s43 q43 50
rt14 s14 q14 50
rt24 s24 q24 50
rt34 s34 q34 50
rt44 s44 q44 50

* gain and noise: differential 1 V EMF, 50 ohm a side, mixer load only
xg gp gn goutp goutn b0 b1 b2 b3 vdd 0 rf_path
vemfp ep 0 dc 0 ac 0.5
vemfn en 0 dc 0 ac 0.5 180
rsp ep gp 50
rsn en gn 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save p11 p21 p31 p41 p12 p22 p32 p42 p13 p23 p33 p43 p14 p24 p34 p44
save q11 q21 q31 q41 q12 q22 q32 q42 q13 q23 q33 q43 q14 q24 q34 q44 goutp goutn

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b0 = $code % 2
  let b1 = floor($code / 2) % 2
  let b2 = floor($code / 4) % 2
  let b3 = floor($code / 8) % 2
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  reset

  * 100 points a decade from 1.9 GHz / 10^1.28, so that 1.9 GHz itself is a point.
  * ngspice spreads floor(100*decades) steps evenly between start and stop: the span is
  * 2.01 decades and 10^-8 more, which keeps that count at 201 despite rounding.
  ac dec 100 99.71341745e6 10.20360437e9
  let v11 = v(p11)
  let v21 = v(p21)
  let v31 = v(p31)
  let v41 = v(p41)
  let v12 = v(p12)
  let v22 = v(p22)
  let v32 = v(p32)
  let v42 = v(p42)
  let v13 = v(p13)
  let v23 = v(p23)
  let v33 = v(p33)
  let v43 = v(p43)
  let v14 = v(p14)
  let v24 = v(p24)
  let v34 = v(p34)
  let v44 = v(p44)
  let g = v(goutp) - v(goutn)
  wrdata sp_code{$code}.dat v11 v21 v31 v41 v12 v22 v32 v42 v13 v23 v33 v43 v14 v24 v34 v44
  let u11 = v(q11)
  let u21 = v(q21)
  let u31 = v(q31)
  let u41 = v(q41)
  let u12 = v(q12)
  let u22 = v(q22)
  let u32 = v(q32)
  let u42 = v(q42)
  let u13 = v(q13)
  let u23 = v(q23)
  let u33 = v(q33)
  let u43 = v(q43)
  let u14 = v(q14)
  let u24 = v(q24)
  let u34 = v(q34)
  let u44 = v(q44)
  wrdata bare_code{$code}.dat u11 u21 u31 u41 u12 u22 u32 u42 u13 u23 u33 u43 u14 u24 u34 u44
  wrdata gain_code{$code}.dat g

  * nine points from 1.9 GHz / 10^0.08, the fifth at 1.9 GHz and each a point of the
  * sweep above: noise steps by exactly 10^(1/50) from its start
  noise v(goutp, goutn) vemfp dec 50 1.580351165e9 2.289568287e9
  setplot previous
  wrdata noise_code{$code}.dat onoise_spectrum
  destroy all
end
.endc
.end
