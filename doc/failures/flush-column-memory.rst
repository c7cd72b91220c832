A flush of the reset drains alone left the column's last level in the next reset
==============================================================================

Seen in ``lag`` at tt (schematic pixel, readout core extracted), with the first flushed reset, in
which the reset_drain cell pulled vrd to ground for the first 0.1 us of the reset and the column was
left alone. The ghost after a 250 mV bright frame was -8.8 mV against a 215.6 mV bright signal, a
lag of -4.10 %, where the soft reset gives about +5.5 %.

Cause: the flush set every photodiode to ground, but not the column. The column can fall only at the
load current over its 7 pF, about 0.7 V/us, so after 0.1 us it still sat near its last level, 0.52 V
after the bright frame against 0.65 V after a dark one. As the soft part charged the photodiode, the
pixel follower lifted the column from there, and the rise coupled through the follower's gate
capacitance into the photodiode, which the reset device can only pull up and never back down. The
pixel read after a bright frame came out of its reset 10 mV higher than the dark one.

A second try grounded the column too, through a switch on the flush line. The lag fell to 0.004 % at
tt, but at ff_hot the column's whole rise from ground, about 1.25 V, coupled into the photodiode in
the soft part and lifted the reset level to 1.92 V on a 1.98 V supply. The column then sat at
1.25 V, where the row select limits it, and the bright frame's output fell from 208 to 148 mV for a
250 mV swing.

Fix: the flush now takes vrd to a level one lvt threshold below vdd, set by a 4/0.15 lvt device from
vdd against the 0.42/0.5 pull-down (1.01, 0.78 and 1.24 V at tt, ss_cold and ff_hot, 0.27 to 0.44 V
under the soft-reset level), so the pixel follower stays on through the flush. A 0.42/0.5 sink on
col carries tens of microamps in the flush, which brings the column to the follower's level from any
line before, and ae_en rises two cycles after the flush, since the column then sits below the clamp's
level. The lag bench then gave 0.0036, 0.020 and 0.0057 % at tt, ss_cold and ff_hot, with a
bright-frame output of 215.5, 212.3 and 212.1 mV (CI run of ea5da25).
