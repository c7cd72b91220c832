The test references sat low once the reset was flushed
======================================================

Seen in ``testmode`` at tt (schematic pixel, readout core extracted), with the flushed reset. ref_hi
sat 135.9 mV below the reference column's dark reset level instead of about 100 mV, and ref_lo fell
25.9 mV below the bottom of a 200 mV column swing, outside the column's signal range. The test
levels themselves still met their row (0.079 mV).

Cause: the references follow a replica pixel whose column carried 0.5 pF. After a flush the column
rises from the follower's flush level, and that rise couples into the photodiode through the
follower's gate. On 0.5 pF the replica's column rose within a few nanoseconds, while the reset
device still held the photodiode, where the array's 7 pF column rises late in the soft part, when the
reset device can no longer take the coupled charge back. The replica's reset level came out about
36 mV below a real dark pixel's.

Fix: the replica's column carries 6 pF, the column capacitance of a 480-row array from the model's
block run. The same bench then put ref_hi 104.8 mV below the dark level and ref_lo 5.2 mV inside
the swing, with the test levels at 0.074 mV.
