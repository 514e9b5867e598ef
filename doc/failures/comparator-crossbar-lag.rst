Comparator: hold step had not reached the input at the decision
===============================================================

After the track switches were bootstrapped, the typical netlist still showed an offset of 4.4 mV
at ss_cold and 0.8 V, and about 0.3 mV at ss_hot, where the other corners gave under 0.07 mV.
Opening hold 2 on the strobe edge leaves a step of several mV on it. Just before the first stage started, the
waveforms showed 3.7 mV between ``inn`` and ``inp`` with the opposite sign to the held difference,
because the crossbar transmission
gates (nfet 2/0.15, pfet 4/0.15) had the same weak-inversion problem as the track switch, with a
time constant near 1 ns. The bench's readback of the held levels in reset saw the step, the
comparator did not. We bootstrapped the crossbar gates as well, one boot circuit per phase and
referred to ``vin`` so that no hold gives up charge, and lengthened the strobe delay from two to
four long-L inverters. The nominal offset is now under 0.15 mV at every corner.
