Reset-sample reference tracked the wrong photodiode
===================================================

Seen in ``acquire`` at ff_hot (schematic pixel, extracted core) once the pixel follower was widened
to 20/0.5. The settling script refused the reset-sample reference of the third measured line, which
moved 0.29 mV in the 0.32 us before its opening.

Cause: one reference core served the reset samples of rows 0 and 2, and its dark drift was taken out
against row 0's photodiode. At 85 C a selected photodiode falls about 1 mV/us with its dark current,
but a deselected one rises, as its follower's source charges up and pulls the gate along through the
gate-source capacitance. The wider follower doubled that coupling (about 0.18 V at deselection, then
a slow creep), so row 0's photodiode no longer moved with row 2's, and the fit left the drift in.

Fix: a third reference core follows row 2 alone, and each reference is judged against its own row's
photodiode, in ``acquire`` and in the core's ``core_acquire``. The rule that a reference may move at
most 0.05 mV is unchanged. The photodiode is now taken out at the gain measured in the run, no longer
by a fit (see the note on the reference refused for photodiode dark current).
