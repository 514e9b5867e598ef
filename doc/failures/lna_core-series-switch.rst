Core switch in series with ibias starved the core at ss
=======================================================

The first core switch was an nfet (10/0.15, two fingers) in series between the
ibias port and the mirror node, gated by en. Its source sits on the mirror
node, about 0.77 V above the substrate at ss, so body effect lifts its
threshold close to the gate drive that en gives at 1.62 V. In the operating
point of the bias cell with the core as load, ilna climbed to 1.59 V at
ss_cold and 1.51 V at ss_hot, where M8 of the bias cell runs out of headroom,
and the core drew 1.13 mA and 3.36 mA against 3.03 mA and 4.63 mA without the
switch. At tt and ff_cold it cost only 44 mV and 17 mV of drop.

We dropped the series device. M4 (5/0.15) now grounds the mirror node with en
low, and when the bias cell runs at that time it takes the whole of ibias at
20 to 30 mV. With en high the core current moved by 0.1 to 0.2% at every
corner, all of it from the divider header.
