Comparator: the first comparison after power-up did not see the holds
======================================================================

Each crossbar phase has its own boot capacitor, and a boot capacitor is charged only while its
phase is off. tune_fsm held ``swap`` low from reset through the 40-cycle settle to the first
strobe, so the straight phase's capacitor had never been charged when the first comparison came.
Its switches' gates sat at the level the supply ramp left them, the switches did not conduct at
the held levels, and ``inp`` and ``inn`` kept the charge of the ramp. In a nominal run at
ss_cold they crept from 0.12 V to 0.22 V over the settle, while both holds sat at 0.35 V. The
first decision of the first step then compared that leftover charge, so the offset of that pair
was not cancelled. The second comparison was correct, because the crossed phase's capacitor
charges while ``swap`` is low.

None of our benches saw it. The comparator bench starts with the straight crossbar's boot
charged through initial conditions, the model bench takes its offset and share factor from that
bench, and the whole-IP calibrations, which do start from a ramp, met their rows without their
first decisions being checked against the holds.

The first-comparison bench (``benches/comparator_first.py``) now runs tune_fsm in Icarus from
power-up, drives the comparator with its outputs after a supply ramp from zero, puts the
neighbour 15 mV above the held code, and counts first decisions that do not follow the holds.
``signoff sim signoff/dubla.toml comparator_first --samples 30`` on the comparator's schematic,
with the logic as it was, counted 28 wrong decisions of 60 at ss_cold and 30 of 60 at ff with
1.62 V and -40 C. The StrongARM inputs were up to 30 mV apart at the strobe in either sign,
against 15.8 to 16.4 mV between the holds.

tune_fsm now raises ``swap`` for the first four cycles of every settle, which charges the
straight phase's capacitor. The crossed phase's capacitor then charges over the remaining 39
cycles with ``swap`` low. The same command after the change gave no wrong decision in 60 at either corner, with the
inputs equal to the holds within 0.01 mV. Since every search after power-up, a wake, a recal or
a bias dip starts with a settle, the same pulse also recharges a boost that has leaked away in a
long sleep or idle period (reasoned from the circuit, a long sleep was not simulated).

Without ``rshunt`` the bench took about 20 times the CPU, because the nodes that float during the
ramp made every step need many iterations. One Tohm from every node to ground moves at most 1 pA
and leaves the boot nodes a time constant of about 0.1 s.
