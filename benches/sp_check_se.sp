DUBLA sp_check_se bench: the single-ended variant's S11 at 1.9 GHz from ngspice's own S-parameter analysis at every bank code, for both terminations of the outputs

.include spice/coils.spice
.include spice/balun.spice
.include benches/board.spice
.param lscale=1
.param bit0=0 bit1=0 bit2=0 bit3=0

* the rf_se bench's path with the mixer load: balun, board Lg, core and bank, coils, bias, detector off
.subckt se_path rf outp outn b0 b1 b2 b3 vdd vss
xbalun rf vss lgp_out lgn_out vss vss balun
xlgp lgp_out rfp board_lg lg={lg_se}
xlgn lgn_out rfn board_lg lg={lg_se}
xcore rfp rfn outp outn sp sn ilna vdd vdd vss lna_core
xbank outp outn b0 b1 b2 b3 vdd vss cap_bank
xlsp sp vss coil_ls
xlsn sn vss coil_ls
xldp outp vdd coil_load lscale={lscale}
xldn outn vdd coil_load lscale={lscale}
xbias ilna idet bias_ok vdd vdd vss bias
xdet outp outn vss idet vdet vdd vss detector
xmixer outp outn mixer_load
.ends se_path

vdd vdd 0 {vdd}
vb0 b0 0 {bit0*vdd}
vb1 b1 0 {bit1*vdd}
vb2 b2 0 {bit2*vdd}
vb3 b3 0 {bit3*vdd}

xpath p1 p2 p3 b0 b1 b2 b3 vdd 0 se_path

* 50 ohm ports; the output ports hold the outputs at vdd through their dc value, as the rf_se
* bench's terminations do
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc {vdd} ac 1 portnum 2 z0 50
v3 p3 0 dc {vdd} ac 1 portnum 3 z0 50

* as in use: a port on the pad alone, the outputs loaded by the mixer load only
xuse p4 use_outp use_outn b0 b1 b2 b3 vdd 0 se_path
v4 p4 0 dc 0 ac 1 portnum 4 z0 50

.control
set num_threads=1
set worst_db = -1000
set worst_code = -1
set worst_use_db = -1000
set worst_use_code = -1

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

  sp lin 1 1.9e9 1.9e9

  let s11_db = db(s_1_1)
  let s11_use_db = db(s_4_4)
  let hz = real(frequency)
  echo "code $code: S11 $&s11_db dB with ports on the outputs, $&s11_use_db dB in use, at $&hz Hz"
  if s11_db > $worst_db
    set worst_db = "$&s11_db"
    set worst_code = $code
  end
  if s11_use_db > $worst_use_db
    set worst_use_db = "$&s11_use_db"
    set worst_use_code = $code
  end
  destroy all
end

echo "sp_s11_db = $worst_db"
echo "sp_s11_code = $worst_code"
echo "sp_s11_use_db = $worst_use_db"
echo "sp_s11_use_code = $worst_use_code"
.endc
.end
