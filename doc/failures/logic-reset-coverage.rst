Reset test: few resets while bias_ok is awaited
===============================================

The first reset test drew the reset cycle uniformly from 0 to 116 cycles after the release of
``rst_n``. The wait for ``bias_ok`` lasts only 2 to 8 of those cycles, so 2 of 300 resets fell
in it, while 113 came after ``done``. That phase holds the synchroniser, whose reset is the one
most easily forgotten. One reset in four now falls within the first 8 cycles after the release
(33 of 300), and the test reads the phase of every reset from the outputs and stops with an
error when any phase got none. With the synchroniser's reset taken out of a copy of the module,
193 resets failed.
