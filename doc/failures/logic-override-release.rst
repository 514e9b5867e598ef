Search logic: the bank followed code_in after override fell
===========================================================

The first version of the modes loaded the held code from ``code_in`` while the synchronised
``override`` was high. That copy lags the pin by two clock edges, so for two edges after the host
dropped ``override`` the held code still followed ``code_in``. A host that moved ``code_in`` right
after the release put the new value on the bank. The logic bench's override check, which moves
``code_in`` a fifth of a cycle after ``override`` falls, failed in all 18,624 overrides, and every
recal, sleep and dip case that starts from an overridden code failed with it.

The held code now loads ``code_in`` on every edge at which the ``override`` pin itself is high,
while the state machine still acts on the synchronised copy. ``code_in`` must be steady across
the edge after ``override`` falls, which flow/constraint.sdc states with the port's bound.
