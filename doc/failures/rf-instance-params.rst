Instance parameters rejected under signoff
==========================================

The first rf deck passed parameters to the coil and board subcircuits as ``xlgp inp rfp board_lg params: lg={lg}``. It ran in a plain ngspice session, but under signoff every instance line with ``params:`` failed with "unknown subckt", because signoff runs ngspice in its HSPICE compatibility mode, which reads ``params:`` on an instance line as a node name.

The decks now pass instance parameters as plain ``name=value`` pairs (``xldp outp vdd coil_load lscale={lscale}``). The ``params:`` keyword on a ``.subckt`` line is still accepted, so spice/coils.spice keeps it.
