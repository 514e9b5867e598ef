DUBLA datasheet
===============

DUBLA is a 1.9 GHz differential LNA for a DECT ULE receiver on SKY130, with an output tank that tunes itself at start-up. Every figure below comes from the CI run of commit 26900b9 on a clean clone, simulated on the schematic netlists (no block is drawn yet). None comes from an extracted layout or from the model. The noise figure is a .noise estimate without the induced gate noise, so it reads low.

Corners: tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 85 C, resistors and capacitors high), ss_cold (ss, 1.62 V, -40 C, high), ff_cold (ff, 1.98 V, -40 C, low).

RF path at every code
---------------------

From the rf bench, with the bias cell and the detector switched off as in receive, and the load coil at its nominal value.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - best code's gain at 1.9 GHz (dB)
     - 16.93
     - 15.75
     - 15.12
     - 19.42
     - 12 or more at the calibrated code
   * - NF, worst code (dB)
     - 1.57
     - 1.98
     - 1.41
     - 1.12
     - 4.5 or less
   * - S11 at 1.9 GHz, worst code (dB)
     - -18.6
     - -16.7
     - -15.0
     - -25.4
     - -8 or less
   * - K, differential / common mode
     - 16.2 / 4.58
     - 27.3 / 6.57
     - 27.2 / 7.03
     - 10.3 / 3.15
     - above 1
   * - abs(Delta), differential
     - 0.988
     - 0.988
     - 0.988
     - 0.989
     - below 1
   * - tank peak at code 0 / 8 / 15 (GHz)
     - 2.145 / 1.888 / 1.733
     - 2.144 / 1.856 / 1.689
     - 2.140 / 1.854 / 1.688
     - 2.155 / 1.922 / 1.775
     -
   * - tuning range against code 8 (%)
     - -8.2 / +13.6
     - -9.0 / +15.5
     - -9.0 / +15.4
     - -7.7 / +12.1
     -

abs(Delta) sits near 0.99 close to 10 GHz, where both ports reflect almost fully. It is the row with the least margin and must be watched on the extracted core.

.. image:: gain_codes_tt.png

The curves run from code 0 (dark, highest peak frequency) to code 15 (light).

Calibration
-----------

From the calibration bench: the whole circuit on transistors with tune_fsm in Icarus, a 0.2 us supply ramp, rst_n released at its end, and a -25 dBm tone.

.. list-table::
   :header-rows: 1

   * - Corner
     - lscale 0.9: code, loss, search
     - lscale 1.0: code, loss, search
     - lscale 1.1: code, loss, search
     - gain at the calibrated code (dB)
   * - tt
     - 11, 0 dB, 0.39 us
     - 8, 0 dB, 0.24 us
     - 5, 0 dB, 0.46 us
     - 16.49 to 17.55
   * - ss_hot
     - 9, 0 dB, 0.19 us
     - 7, 0 dB, 0.26 us
     - 5, 0.030 dB, 0.41 us
     - 15.29 to 16.38
   * - ss_cold
     - 10, 0.078 dB, 0.29 us
     - 7, 0 dB, 0.29 us
     - 5, 0.010 dB, 0.43 us
     - 14.61 to 15.73
   * - ff_cold
     - 12, 0 dB, 0.50 us
     - 9, 0 dB, 0.28 us
     - 6, 0 dB, 0.42 us
     - 19.01 to 19.98

The limits are 0.5 dB of loss and 1.5 us of search, measured from the 5% settling of the core current. Receive power at tt is 9.72 mW (limit 12 mW). Both hold capacitors carry the same level at the end of the bias wait at every corner (0.40 to 1.01 V), which the plot shows at tt.

.. image:: calibration_tt.png

Bias, detector and comparator
-----------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit or budget
   * - core current at the operating point (mA)
     - 4.73
     - 4.19
     - 2.74
     - 5.80
     -
   * - bias settling after the 1 us ramp (us)
     - 0.30
     - 0.56
     - 0.54
     - 0.11
     - 2 or less
   * - bias_ok after the ramp (us)
     - 0.07
     - 0.28
     - 0.27
     - -0.07
     -
   * - detector slope at 100 mV a side (mV/dB)
     - 46.1
     - 33.6
     - 41.0
     - 61.3
     - 30 or more
   * - tie window implied (dB)
     - 0.086
     - 0.118
     - 0.097
     - 0.065
     - 0.15 or less
   * - comparator offset sigma, 30 samples (mV)
     - 3.30
     - 3.32
     - 3.11
     - 2.39
     - 5 or less
   * - hold capacitance over comparator input capacitance
     - 70 to 71
     - 81 to 85
     - 87 to 90
     - 55 to 56
     - 50 or more
   * - difference left after the swap
     - 0.984 to 0.987
     - 0.984 to 0.986
     - 0.989 to 0.992
     - 0.981 to 0.986
     - 0.96 or more

The detector figures come from its own bench (``make detector``, record in doc/records/detector.txt, run on the same design after the CI run), which no row reads. At ff_cold bias_ok rises 70 ns before the end of the ramp, which is harmless because the host holds rst_n low until vdd is final. The comparator offset meets the specification but not the 1.5 mV sigma that the tie-window budget assumed. The detector slope makes up for it, and the search loss stayed at 0.078 dB or less.

Two-tone IIP3 at tt is 2.97 dBm (stretch row, at least -10 dBm).
