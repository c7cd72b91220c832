Hold-to-hold coupling in the first drawn core
=============================================

Seen when the column first ran on the extracted core (``signoff run signoff/zebcolumn.toml`` at
commit 967e5c3). The test levels at ff_hot bent by 1.23 mV against 0.18 mV on the schematic, all of
it in the first test line, and the testmode bench's ``exit_error_mv`` rose from 0.007 to 1.76 mV.
A run that saved both hold nodes showed hold_s moving 1.64 mV while hold_r stepped 0.83 V in the
first reset sample, a ratio of 0.2 %. In later lines hold_r moves little and hold_s stayed within
0.05 mV.

Cause: the extracted netlist coupled hold_s and hold_r by 1.9 fF. About 1.5 fF was the fringe from
each hold's metal-4 channel track onto the other hold's inner top plates, and 0.33 fF the metal-3
centre crossings of the array. Every reset sample that moves hold_r kicks the held signal, so the
first line after start-up, test mode or a large change of reset level (image lag) carries an error.

Fix: grounded metal-4 strips run along both edges of the channel, the centre crossings go on metal 2
under a grounded metal-3 plate, and the channel tracks are narrower and moved in against the shield.
The placement and the symmetry of the two holds are unchanged. The coupling is 0.25 fF, each hold
gains about 6 fF to vss, and at ff_hot the test levels bend by 0.066 mV with an exit error of
0.25 mV (``signoff sim signoff/zebcolumn.toml testmode --corner ff_hot``, extracted core, commit
8f2d8ff).
