Readout reference followers on another bias
===========================================

Seen in ``readout`` in the run of ``.ci/run`` on a clean clone of commit 28b5045 (schematic pixel,
extracted core), once the benches fed the bias pins from mirror legs. The double-sampled output of
every measured line missed its settled value by the same amount, 0.67 to 0.83 mV at ss_cold and
about 0.3 mV at tt and ff_hot, where it had been 0.16 mV.

Cause: the reset-sample references of ``readout`` are cores on a buffered copy of the column, and
their followers' outputs are read against the column's. Those cores kept their ideal 4 uA bias
while the column's core took its bias from an nfet leg, which is within 1.2 % of 4 uA. The followers
then ran at slightly different currents, and the difference of their Vsg showed as a constant error
in every line. The error was the bench's, not the column's, since both of the column's followers
share one bias and their difference cancels it.

Fix: each reference core takes its bias from a mirror leg of its own, as the column does. readout
gives 0.161 mV at ss_cold and 0.164 mV at tt again (``signoff sim signoff/zebcolumn.toml readout``
on the fixed deck). The reference cores of ``acquire`` compare hold nodes, not follower outputs, and
keep their ideal currents.
