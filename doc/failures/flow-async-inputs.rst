Asynchronous inputs left unconstrained
======================================

The first flow run gave ``rst_n`` and ``bias_ok`` only a ``set_max_delay -ignore_clock_latency``
and a hold false path. ``check_setup`` then warned that two input ports had no input delay and
that ``bias_sync[0]/D`` was an unconstrained endpoint, even though ``report_checks -from bias_ok``
showed the max-delay path. Because the worst-slack figures skip unconstrained endpoints, the bound
on the synchroniser's input would not have been counted.

Fix: both ports now get ``set_input_delay 0 -clock clk`` ahead of the max delay, which still
overrides the single-cycle check. ``check_setup -verbose`` is in every timing log and is clean.
