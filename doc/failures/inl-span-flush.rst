The inl span left its bounds in flush mode
==========================================

Seen in ``inl`` at tt and at tt with 1.62 V (schematic pixel, readout core extracted), with the
flushed reset. The INL script refused the run, since the probed photodiode span was 283.1 and
275.3 mV, outside 0.9 to 1.1 times the 250 mV range.

Cause: the photocurrent steps were set for a soft reset, which takes back part of each integrated
swing, more of it when hot, and the step fell 0.165 %/C to match. The flushed reset takes none of it
back, so the same steps gave about 35 mV each at tt.

Fix: the step is 27.4 pA with no temperature term. The spans then fell inside their bounds at every
corner, and inl gave 0.043, 0.144 and 0.206 % at tt, ss_cold and ff_hot (CI run of ea5da25).
