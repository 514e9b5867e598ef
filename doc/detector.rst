Detector
========

The detector turns the RF amplitude on the tank into a DC level for the
comparator. Two nfet followers (M8, M9) have their gates on outp and outn
and share a source node (rect), so the node rides on whichever side is
higher and acts as a full-wave peak detector on C1. A replica pair (M10,
M11) with its gates at vdd carries the same current density with no RF, so
the difference between rect and repl is the rectified amplitude alone. Each
side goes through the same res_high_po and MIM low pass into a degenerated
nfet pair (M14, M15), whose replica-side drain carries the output. A wide
nfet follower (M18) drives vdet and the comparator's hold capacitors.

Because both inputs of the pair see the same follower, filter and supply,
vdd drift and the stage's own offset shift every code by the same amount,
and the search only compares codes.

==========  =========  ====================================================
Port        Direction  Function
==========  =========  ====================================================
outp, outn  in         tank nodes, DC at vdd
det_en      in         high enables the detector, low turns every branch off
ibias       in         10 uA from the bias cell (idet) into the diode M7
vdet        out        level that rises with the RF amplitude
vdd, vss    supply
==========  =========  ====================================================

Currents are mirrored from M7: 5 uA in each follower sink, 40 uA in each
tail of the gain stage and 150 uA in the output follower, about 250 uA in
all. With det_en low, M5 opens the ibias path and M6 grounds the mirror
gate, so no branch carries current.

Hand numbers
------------

A follower rectifier moves by at most A/n for a peak amplitude A, so at
100 mV a side its slope is at most 0.115 * 100 / 1.2 = 9.6 mV/dB. The
followers here run near weak inversion and reach about 7 mV/dB at tt,
because at 100 mV the peak detector is not yet far into its large-signal
region. The gain stage therefore needs about 4.4 from the filtered level to
vdet. Its gain is R4 / (R3 + 2/gm) times the follower's 0.85, and the
degeneration R3 keeps it linear over about 100 mV of input at tt.

The filter (R1 about 5.3 kohm, C3 0.29 pF plus the 0.34 pF gate of M14)
has a time constant near 3 ns and takes the 3.8 GHz ripple on rect down by
about 70. The output follower's 1/gm is near 300 ohm, so with a 5 pF hold
capacitor and the comparator's track switch the last pole is a few ns.

Results
-------

benches/detector.sp drives outp and outn from a 1.9 GHz tone around vdd
through 250 ohm a side, takes idet from the real bias cell, and loads vdet
with the comparator cell. Both hold capacitors track for the first 150 ns,
then hold 1 alone. The tone steps from -0.5 dB to 0 dB to +0.5 dB around
100 mV a side, and all levels are read on hold 1. settle_ns is the time
after the 0.5 dB step until hold 1 stays within 1 mV of its final level.
The window is (3.8 / 0.96 + ripple) / slope. The last two columns repeat the
run around 300 mV a side.

=========  ======  =======  =========  =========  ======  ======  =====  ========  =========
Corner     Cin fF  Level V  Slope      Ripple mV  Settle  Window  Idle   Slope at  Level at
                            mV/dB      (p-p)      ns      dB      uA     300 mV    300 mV V
=========  ======  =======  =========  =========  ======  ======  =====  ========  =========
tt         14.8    0.479    33.8       0.005      31.7    0.117   0.52   46.5      1.009
ss_hot     14.8    0.306    27.2       0.029      38.8    0.147   0.70   52.8      0.796
ss_cold    14.7    0.647    22.0       0.147      50.3    0.187   0.44   10.6      0.840
ff_cold    14.7    0.782    37.8       0.001      25.3    0.105   0.35   21.5      1.236
=========  ======  =======  =========  =========  ======  ======  =====  ========  =========

Cin is taken from an AC run at 1.9 GHz with the detector on and includes
the 5 fF wire estimate on each tap. The RF tank is tuned with it.

Open items
----------

The slope is below 30 mV/dB at ss_hot and ss_cold, and the settling is
longer than the 36 ns of a search step at ss_hot and ss_cold. At ss_cold
the stage also compresses above about 200 mV a side (10.6 mV/dB at 300 mV),
because the load drop R4 * I is smaller where the mirrored current is
lowest. At ss_hot the level at 100 mV is 0.31 V, below the 0.5 V at which
the comparator's track switches are specified. The idle current of 0.35 to
0.70 uA is leakage with every branch off and was not traced further.
