Flow: register count missed every bus bit
=========================================

flow/registers.tcl counts the registers that ``cmp`` and ``rst_n`` reach by walking the routed
netlist forward from each port and stopping at registers, which it takes from OpenSTA's
``all_registers``. Run on the CI's routed database of the previous tune_fsm, it first found 10
registers behind ``cmp`` and 10 behind ``rst_n``, with ``D`` pins among those reached from
``rst_n``. OpenSTA names a bus bit ``held[0]$_DFFE_PN0P_`` while odb keeps the escaped
``held\[0\]$_DFFE_PN0P_``, so no bus bit was recognised as a register and the walk ran on
through it into the next stage's logic.

The script now drops the backslashes before it looks a name up. On the same database it counts
20 registers behind ``cmp`` and 33 behind ``rst_n``, as design review case 21 expects of that
version.
