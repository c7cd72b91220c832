Photodiode model lost in forward bias
=====================================

Seen in the first runs of ``eclipse`` at tt and ss_cold (schematic). The run stopped with "Timestep
too small" about 0.5 us after the eclipsed pixel's photodiode crossed ground. A deck holding only the
kit photodiode and a constant 10 or 30 nA photocurrent stopped the same way once the junction was a
few hundred millivolts into forward bias, while 1 and 3 nA, which stay above ground, ran through.

Cause: the kit's ``sky130_fd_pr__photodiode`` is a level 3 diode with its high-injection knee near
0.2 uA for a 100 um2 junction and a series resistance scaled to almost nothing. ngspice does not
converge on it in forward conduction. A bright pixel does reach that region in silicon, where the
junction takes the photocurrent and holds the photodiode some 0.3 to 0.5 V below ground.

Fix: the bench's light on a pixel driven past the range fades out over the last 100 mV above ground
(``light`` in ``benches/eclipse.sp``), which keeps the photodiode at about 20 mV instead of below
ground. The pixel follower is off at either level, so the column, the clamp and both samples see the
same pixel. The kit model is unchanged, and no other bench drives a photodiode near ground.
