Time reversal messages from the co-simulated logic
==================================================

With the search running, ngspice printed "time reversal ... in Icarus Shim VPI" a few dozen times a run. Each comes from an analog step that was rejected after the Icarus engine had already advanced to its end, at a clock edge. The logic then sees its inputs up to that backstep late.

Fix: the bench counts the messages and fails the run when a backstep exceeds 50 ps, which is far below the 100 ps edges and the 12 ns clock period. Every other ngspice error still fails the run. At tt the largest backstep was about 9 ps. The count and the largest backstep are printed with the figures (cosim_backsteps, cosim_backstep_ps).
