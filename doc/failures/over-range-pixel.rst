Over-range pixel left the column at its floor
=============================================

Seen in a trial ``acquire`` run on the schematic while the bench's bright row was moved to the
specification's worst step (``signoff sim signoff/zebcolumn.toml acquire`` at each corner, trial
deck not committed). The bright row's photocurrent was raised to 5.7 to 8.9 nA, so that its
photodiode fell from its reset level to about 0.2 V, far past the 250 mV signal range. Its pixel
follower then turns off and the load pulls the column to ground.

.. list-table::
   :header-rows: 1

   * - Corner
     - Dark column (V)
     - Device column at the opening (mV)
     - Reference column (mV)
     - Signal-sample error (mV)
   * - tt
     - 0.730
     - 17.5
     - 0.0
     - 17.5
   * - ss_cold
     - 0.419
     - 0.2
     - 0.0
     - 0.21
   * - ff_hot
     - 1.061
     - 162.3
     - 0.2
     - 162.1

Cause: a dark line held 0.73 to 1.06 V on the column and the signal hold, and the load's 5 uA falls
with its gate in weak inversion once the column nears ground. Falling 1.06 V onto about 3.5 pF of
array junction, wire and hold is slew-limited at 5 uA, and the last tens of millivolts approach
ground slowly as the load leaves saturation. The step back from the floor to a dark pixel is driven
by the pixel follower and settled within 0.02 mV at every corner.

Fix: none in this circuit. The specification's acquisition row covers the 250 mV signal range, and
``acquire`` and ``readout`` now take their bright row 300 to 350 mV below its reset level, past the
range end (``col_min_v`` is printed). A pixel driven further needs a column clamp that holds the
column at the bottom of its range, which the plan does not have. The limit is stated with the
signal range and stays open as ``over_range_pixel`` in the pending list.
