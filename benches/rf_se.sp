DUBLA single-ended rf bench: three-port S-parameters, gain, noise and balun figures at every bank code

.include spice/coils.spice
.include spice/balun.spice
.include benches/board.spice
.param lscale=1

* The IP's analog part behind the balun: the parts of dubla_analog without the comparator, which
* hangs on vdet alone and would double the transistor count of every copy. The detector is off as
* in receive.
.subckt se_core rfp rfn outp outn b0 b1 b2 b3 vdd vss
xcore rfp rfn outp outn sp sn ilna vdd vdd vss lna_core
xbank outp outn b0 b1 b2 b3 vdd vss cap_bank
xlsp sp vss coil_ls
xlsn sn vss coil_ls
xldp outp vdd coil_load lscale={lscale}
xldn outn vdd coil_load lscale={lscale}
xbias ilna idet bias_ok vdd vdd vss bias
xdet outp outn vss idet vdet vdd vss detector
.ends se_core

* one copy of the RF path with its board Lg; port 1 is the pad rf, ports 2 and 3 are outp and outn
.subckt se_path_bare rf outp outn b0 b1 b2 b3 vdd vss
xbalun rf vss lgp_out lgn_out vss vss balun
xlgp lgp_out rfp board_lg lg={lg_se}
xlgn lgn_out rfn board_lg lg={lg_se}
xcore rfp rfn outp outn b0 b1 b2 b3 vdd vss se_core
.ends se_path_bare

.subckt se_path rf outp outn b0 b1 b2 b3 vdd vss
xpath rf outp outn b0 b1 b2 b3 vdd vss se_path_bare
xmixer outp outn mixer_load
.ends se_path

vdd vdd 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0

* port runs: copy j has port j driven with 1 V behind 50 ohm, mixer load inside
x1 p11 p21 p31 b0 b1 b2 b3 vdd 0 se_path
x2 p12 p22 p32 b0 b1 b2 b3 vdd 0 se_path
x3 p13 p23 p33 b0 b1 b2 b3 vdd 0 se_path

* the same with the mixer load outside the two-port
x4 q11 q21 q31 b0 b1 b2 b3 vdd 0 se_path_bare
x5 q12 q22 q32 b0 b1 b2 b3 vdd 0 se_path_bare
x6 q13 q23 q33 b0 b1 b2 b3 vdd 0 se_path_bare

vs11 s11 0 dc 0 ac 1
vs21 s21 0 dc {vdd} ac 0
vs31 s31 0 dc {vdd} ac 0
vs12 s12 0 dc 0 ac 0
vs22 s22 0 dc {vdd} ac 1
vs32 s32 0 dc {vdd} ac 0
vs13 s13 0 dc 0 ac 0
vs23 s23 0 dc {vdd} ac 0
vs33 s33 0 dc {vdd} ac 1
rs11 s11 p11 50
rs21 s21 p21 50
rs31 s31 p31 50
rs12 s12 p12 50
rs22 s22 p22 50
rs32 s32 p32 50
rs13 s13 p13 50
rs23 s23 p23 50
rs33 s33 p33 50
rt11 s11 q11 50
rt21 s21 q21 50
rt31 s31 q31 50
rt12 s12 q12 50
rt22 s22 q22 50
rt32 s32 q32 50
rt13 s13 q13 50
rt23 s23 q23 50
rt33 s33 q33 50

* gain, noise and balun: 1 V EMF behind 50 ohm, mixer load only
* The zero-volt sources carry the pad currents: into rf, and out of each secondary pad into its Lg.
vemf emf 0 dc 0 ac 1
rsrc emf gpad 50
vipri gpad grf 0
xgbalun grf 0 glgp glgn 0 0 balun
visecp glgp glgp_board 0
visecn glgn glgn_board 0
xglgp glgp_board grfp board_lg lg={lg_se}
xglgn glgn_board grfn board_lg lg={lg_se}
xgcore grfp grfn goutp goutn b0 b1 b2 b3 vdd 0 se_core
xgmixer goutp goutn mixer_load

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save p11 p21 p31 p12 p22 p32 p13 p23 p33 q11 q21 q31 q12 q22 q32 q13 q23 q33
save goutp goutn grf glgp glgn grfp grfn i(vipri) i(visecp) i(visecn)
save onoise_spectrum inoise_spectrum onoise_total inoise_total

* The code is set by altering the bit sources, because a reset would parse the kit's models again
* for every code (and drop the save lists).
let supply = @vdd[dc]
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b0 = ($code % 2) * supply
  let b1 = (floor($code / 2) % 2) * supply
  let b2 = (floor($code / 4) % 2) * supply
  let b3 = (floor($code / 8) % 2) * supply
  alter vb0 dc = $&b0
  alter vb1 dc = $&b1
  alter vb2 dc = $&b2
  alter vb3 dc = $&b3

  * stability and tuning sweep; 1.9 GHz is not a point of it
  ac dec 100 0.1e9 10e9
  let v11 = v(p11)
  let v21 = v(p21)
  let v31 = v(p31)
  let v12 = v(p12)
  let v22 = v(p22)
  let v32 = v(p32)
  let v13 = v(p13)
  let v23 = v(p23)
  let v33 = v(p33)
  wrdata ports_code{$code}.dat v11 v21 v31 v12 v22 v32 v13 v23 v33
  let u11 = v(q11)
  let u21 = v(q21)
  let u31 = v(q31)
  let u12 = v(q12)
  let u22 = v(q22)
  let u32 = v(q32)
  let u13 = v(q13)
  let u23 = v(q23)
  let u33 = v(q33)
  wrdata bare_code{$code}.dat u11 u21 u31 u12 u22 u32 u13 u23 u33
  let g = v(goutp) - v(goutn)
  wrdata gain_code{$code}.dat g
  destroy all

  * every figure stated at 1.9 GHz comes from this point
  ac lin 1 1.9e9 1.9e9
  let v11 = v(p11)
  let v21 = v(p21)
  let v31 = v(p31)
  let v12 = v(p12)
  let v22 = v(p22)
  let v32 = v(p32)
  let v13 = v(p13)
  let v23 = v(p23)
  let v33 = v(p33)
  let g = v(goutp) - v(goutn)
  let vpri = v(grf)
  let ipri = i(vipri)
  let vsecp = v(glgp)
  let isecp = i(visecp)
  let vsecn = v(glgn)
  let isecn = i(visecn)
  let vgatep = v(grfp)
  let vgaten = v(grfn)
  wrdata point_code{$code}.dat v11 v21 v31 v12 v22 v32 v13 v23 v33 g vpri ipri vsecp isecp vsecn isecn
  + vgatep vgaten
  destroy all

  * a noise run of one point gives no spectrum, so it takes two, the first at 1.9 GHz
  noise v(goutp, goutn) vemf lin 2 1.9e9 2.0e9
  setplot previous
  wrdata noise_code{$code}.dat onoise_spectrum
  destroy all
end
.endc
.end
