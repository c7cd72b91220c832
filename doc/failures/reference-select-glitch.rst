References refused at ff_hot once their whole window was judged
================================================================

Seen in ``readout`` and ``acquire`` at ff_hot (readout core extracted), once the settling script
judged a signal reference over 2.30 us of its window and took the photodiode out at the gain
measured in the run. readout refused two dark references that moved 0.076 mV apart from their
photodiodes, and acquire refused its bright reference at 0.191 mV.

Cause: in readout each reference select was an or2 of the sequencer's row select and a window, and
the gate glitched by about 38 uV for 50 ps where the row select rose while the window was already
high, which kicked the held reference. In acquire, selecting another reference column moved the
shared vclamp by 34 mV through the clamps of that time, which kicked the held reference by 0.27 mV.
The shorter window of before had looked past both.

Fix: readout's reference selects come from sources of their own, through kit buffers, as in
acquire. The clamp's switch now sits at its source (see the note on vclamp and an array edge), so
a reference column's clamp draws nothing from vclamp while ae_en is low. acquire and readout then
gave 0.130 and 0.360 mV at ff_hot with no reference refused (CI run of ea5da25).
