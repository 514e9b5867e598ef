Schematic pins on the middle of a wire
======================================

While the bias and detector cells were redrawn, a small test schematic
showed that xschem joins a pin that lies anywhere on a wire, not only at
its ends. Batch netlisting (xschem -n -s -q -x) printed no warning for two
port labels shorted on one wire, nor for a pin left open. The kit's
transistor symbols put the body pin on the drain-source line at gate
height, so a gate line drawn straight through a row of mirror devices would
have tied the gates to vss or vdd without a message.

Gate lines are now drawn as a bus beside the row with a short tap to each
gate, rails are split at every junction, and wires only cross, never end,
on each other. The netlists written before and after the redraw were
compared device by device and net by net, and a net that xschem names
itself (net1) counts as an open pin.
