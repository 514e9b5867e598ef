Balun
=====

The single-ended variant drives the pad rf from a 50 ohm source into the primary of an on-chip stacked transformer, whose other end is at vss. The centre-tapped secondary, with its tap at vss, leaves on lgp_out and lgn_out, passes through the two board Lg and comes back on rfp and rfn to the core's DC blocks. The board Lg stay between the balun and the gates because the gate series resonance needs a high-Q part, and the balun only has to turn 50 ohm into the real part of the core's input plus the Lg loss, about 60 ohm differential. A MIM across the primary cancels the shunt reactance left at the pad.

Model
-----

spice/balun.spice is a lumped model like the coils in spice/coils.spice, with ideal L, R and C, since the kit has no transformer model. Each winding is a pi network of Q 8 at 1.9 GHz with 15 fF per nH of substrate capacitance, and ngspice K elements couple them. The primary is on metal5 above a metal4 secondary. The upper winding is partly shielded by the lower one, but we keep the coils' capacitance rule for both, which overstates the substrate capacitance a little.

The secondary is two half windings that meet at the tap. Each half is coupled to the primary by kpri and to the other half by khalf, so the whole secondary has an inductance of 2*lhalf*(1+khalf) and a coupling to the primary of kpri*sqrt(2/(1+khalf)). The inductance matrix is positive definite as long as khalf > 2*kpri^2 - 1. Each half carries the series R of half the whole winding, w0*lsec/16, so that the secondary has Q 8 in the differential mode. The secondary's substrate capacitance is placed as two pi sections, a quarter of it at each end and half at the tap.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - reason
   * - lpri
     - 2.5 nH
     - primary of about 3 turns; with the MIM it gives the match at every corner
   * - lhalf
     - 1.5 nH
     - a secondary of 5.25 nH, so a turns ratio of 1.45 from 50 ohm to the core's input and Lg loss
   * - khalf
     - 0.75
     - the two halves are interleaved turns of one winding
   * - kpri
     - 0.73
     - 0.78 from the primary to the whole secondary, within the 0.7 to 0.8 of a stacked pair
   * - winding Q
     - 8 at 1.9 GHz
     - as the coils
   * - cwind
     - 0.8 pF, half from pri_hot to sec_p and half from pri_cold to sec_n
     - metal5 over metal4 has 68 aF/um2; the primary sits half a pitch off the secondary's turns, which leaves about 9000 um2 of overlap plus edge coupling
   * - MIM across the primary
     - sky130_fd_pr__cap_mim_m3_1, 30 x 30 um, about 1.8 pF at tt
     - cancels the reactance at the pad; it is the kit's device and part of the IP
   * - board Lg (lg_se in benches/board.spice)
     - 14 nH, Q 30
     - 2 nH less than the differential IP's 16 nH, which takes up the secondary's leakage inductance

The pairing of the interwinding capacitance matters. pri_hot faces sec_p, which swings in phase with it, so little current flows through that half. pri_cold is at vss, so its half loads sec_n alone, and this is the only asymmetry in the model. It sets the imbalance at the core's inputs, about 0.3 dB and 0.45 to 0.83 degrees.

The balun loss is the power into the primary at the pad over the power that the secondary delivers into the two board Lg. For a coupling k and winding Q of Q1 and Q2 no termination does better than x/(1+sqrt(1+x))^2 with x = k^2*Q1*Q2, which is 1.38 dB for k 0.78 and Q 8. The loss with the core attached is 1.48 to 1.54 dB, so the terminations are within 0.16 dB of the optimum.

Figures
-------

The figures below come from ``make balun`` (record doc/records/balun.txt), which runs the balun bench of signoff/dubla_se.toml (benches/balun.sp) at the four corners. It drives the pad from a 50 ohm source through the balun model, the two board Lg, and the extracted core, bank, bias and detector, with the coils and the mixer load (1 pF || 500 ohm) on the outputs alone, as in use. Every figure is taken at exactly 1.9 GHz (AC and .noise with the default solver). The detector is off, as in receive. Each figure is the worst of the 16 bank codes unless the row says otherwise. Gain is from the 50 ohm source's EMF to the loaded differential output. The noise figure is a .noise estimate without induced gate noise, referred to 290 K. The rf bench of the CI run gives the same loss and imbalance, since it takes them from the same source run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - budget
   * - S11 against 50 ohm, mixer load alone on the outputs (dB)
     - -17.7
     - -15.8
     - -16.6
     - -13.7
     - -10 or less
   * - balun loss with the core attached (dB)
     - 1.48
     - 1.48
     - 1.50
     - 1.54
     - 1.6 or less
   * - amplitude imbalance at rfp, rfn (dB)
     - 0.38
     - 0.37
     - 0.38
     - 0.39
     - 1 or less
   * - phase imbalance at rfp, rfn (degrees)
     - 1.17
     - 1.08
     - 1.07
     - 1.28
     - 10 or less
   * - gain, best code (dB)
     - 18.43
     - 17.24
     - 16.65
     - 20.76
     - 14 or more
   * - gain, worst code (dB)
     - 14.60
     - 11.89
     - 11.29
     - 17.64
     -
   * - noise figure (dB)
     - 3.17
     - 3.76
     - 2.79
     - 2.51
     - 4.0 or less

The worst-code gain is that of a code at the end of the bank, whose tank peak lies far from 1.9 GHz. The calibration picks the best code, so the best code's gain is the one that the 14 dB budget applies to. The imbalance is larger than the first estimate of this note (0.30 dB, 0.45 to 0.83 degrees), which came from a testbench that was not committed and cannot be rerun. The record above replaces it.

.. image:: s11_nf_se_tt.png

S11 at the pad with the mixer load alone, and the noise figure from 50 ohm, at every code at tt, from the same run (20 MHz steps). The match is centred a little above the band, at about 1.97 GHz. At the worst code it stays under -15 dB from 1.88 to 2.08 GHz and under -10 dB from 1.82 to 2.24 GHz, so the band sits on its lower slope.

The loss margin is smallest at ff_cold, where the core's input resistance is highest. Two of the model's values are estimates from geometry, so the same run repeats each corner with each moved:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - loss with the coupling to the whole secondary at 0.75 (kpri 0.70) (dB)
     - 1.57
     - 1.57
     - 1.58
     - 1.63
   * - S11 with that coupling (dB)
     - -17.3
     - -16.8
     - -17.9
     - -12.8
   * - loss with 1.2 pF between the windings (dB)
     - 1.53
     - 1.54
     - 1.56
     - 1.58
   * - imbalance with 1.2 pF (dB, degrees)
     - 0.56, 2.0
     - 0.55, 1.9
     - 0.56, 1.9
     - 0.57, 2.2

A coupling of 0.75 takes the loss at ff_cold over the 1.6 dB budget, so the design needs a coupling of about 0.78, which a stacked pair gives and a side-by-side pair usually does not. More interwinding capacitance costs less and keeps the imbalance well inside its budget.
