vclamp could not hold an array edge of clamps
=============================================

Seen in ``eclipse`` at tt and ff_hot (schematic clamp and clamp reference, readout core extracted),
once the bench carried an edge's load on vclamp, 319 more clamps with their switches beside the
three columns under test. With the clamp of before (its switch on the drain) and the reference of
before (4 uA through one replica, 1 pF on vclamp), vclamp stood 130 mV high with every other column
dark and 671 mV high with most of the edge eclipsed at tt, 466 and 1139 mV at ff_hot, when the reset
sample opened, and the clamp carried nearly all of the load.

Cause: with its switch on the drain, the clamp's channel stays under the column whenever the column
sits below the clamp's level, as it does in every flush and in an eclipsed line. The drain's rise
at ae_en and the column's rise after the flush then pull vclamp up through 320 gates against 1 pF,
and only the 4 uA sink brings it back.

Fix: the clamp's switch moved to its source, a copy of the pixel's row select on ae_en, so the
clamp's drain stays at vdd and its channel is parted from the column while ae_en is low.
clamp_reference runs four replica units at 4 uA each, the same current density, with a 16 uA sink
and 10 pF on vclamp. vclamp is then within 0.085 mV of its quiet level when the reset sample opens
in both images at every corner (CI run of ea5da25). Two side trials did not work: a replica drawn
with fingers (W=4 nf=4) sat 10 to 12 mV lower than repeated 1/0.15 units, and an MF written by hand
on a MIM instance without m is ignored by ngspice.
