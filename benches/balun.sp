DUBLA balun bench: the single-ended path at 1.9 GHz at every code, nominal and with kpri and cwind moved

.include spice/coils.spice
.include spice/balun.spice
.include benches/board.spice
.param lscale=1
.param kpri_case=0.73 cwind_case=800f

* the rf_se bench's source path: 1 V EMF behind 50 ohm, mixer load only, detector off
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

vdd vdd 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0

* The zero-volt sources carry the pad currents: into rf, and out of each secondary pad into its Lg.
vemf emf 0 dc 0 ac 1
rsrc emf gpad 50
vipri gpad grf 0
xgbalun grf 0 glgp glgn 0 0 balun kpri={kpri_case} cwind={cwind_case}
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

* case 0 nominal; case 1 coupling to the whole secondary 0.75; case 2 1.2 pF between the windings
set kpri_cases = ( 0.73 0.70 0.73 )
set cwind_cases = ( 800f 800f 1.2p )
foreach case 0 1 2
  let index = $case + 1
  alterparam kpri_case = $kpri_cases[$&index]
  alterparam cwind_case = $cwind_cases[$&index]
  reset
  save goutp goutn grf glgp glgn grfp grfn i(vipri) i(visecp) i(visecn)
  save onoise_spectrum inoise_spectrum onoise_total inoise_total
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

    ac lin 1 1.9e9 1.9e9
    let g = v(goutp) - v(goutn)
    let vpri = v(grf)
    let ipri = i(vipri)
    let vsecp = v(glgp)
    let isecp = i(visecp)
    let vsecn = v(glgn)
    let isecn = i(visecn)
    let vgatep = v(grfp)
    let vgaten = v(grfn)
    wrdata point_case{$case}_code{$code}.dat g vpri ipri vsecp isecp vsecn isecn vgatep vgaten
    destroy all

    * a noise run of one point gives no spectrum, so it takes two, the first at 1.9 GHz
    noise v(goutp, goutn) vemf lin 2 1.9e9 2.0e9
    setplot previous
    wrdata noise_case{$case}_code{$code}.dat onoise_spectrum
    destroy all

    * the datasheet's curves, nominal case only: 20 MHz steps from 1.6 to 2.3 GHz
    if $case = 0
      ac lin 36 1.6e9 2.3e9
      let g = v(goutp) - v(goutn)
      let vpri = v(grf)
      let ipri = i(vipri)
      wrdata sweep_code{$code}.dat g vpri ipri
      destroy all
      noise v(goutp, goutn) vemf lin 36 1.6e9 2.3e9
      setplot previous
      wrdata noise_sweep_code{$code}.dat onoise_spectrum
      destroy all
    end
  end
end
.endc
.end
