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

Fix, first: none in the circuit. ``acquire`` and ``readout`` took their bright row 300 to 350 mV
below its reset level, past the range end (``col_min_v`` is printed), and the item stood open as
``over_range_pixel``.

That entry named the wrong sample. The misses in the table are the over-range pixel's own signal
sample, clipped at the load's floor, and the note judged only the hold of the next line (within
0.02 mV), not that line's double-sampled output. The pixel's own output is judged by the ``eclipse``
row, and the line after it by ``after_saturated``, both in the ``eclipse`` bench, which reads a pixel
lit through its whole line and a saturated pixel dark in its line, each followed by a dark pixel whose
output is set against its output after a full-scale line. The anti-eclipse clamp holds the column
during the reset sample, and both rows are met at tt, ss_cold and ff_hot, so the item is closed.
