Search logic never reset in the calibration bench
=================================================

The first calibration run asserted done right after rst_n was released, with code 0 and no strobe. The bench started its clock at the end of the supply ramp, so no clock edge came while rst_n was low, and rst_n itself never fell because it started low. The flops of tune_fsm take their asynchronous reset on an edge in Icarus, so they kept their power-up values. In silicon the reset acts on its level.

Fix: the bench runs the clock from time zero, as the host does, so the flops see clock edges during reset. The same run then tracked code 8, tried 9 and 7 and stopped at 8 at tt.
