Two benches gave no figure when hot at low supply
=================================================

Seen in the first ``make crossings`` run (schematic core), at ff and fs, 1.62 V and 85 C. Every
other bench and crossing gave its figure.

``readout``: the settling script refused ``readout.dat`` because its time column repeated (four
points at 19.63 us at ff, one at 24.58 us at fs). ngspice can write two points under one time at
``numdgt=8``. Only ``inl.post`` had dropped such points before. Every post script now passes its
table through ``benches/include/distinct_times.awk`` and stops at the first step that fails.

``inl``: the INL script refused a probed span of 299.9 mV (ff) and 301.6 mV (fs), outside 0.9 to 1.1
times the 250 mV range. The photocurrent step was scaled by 1/vdd, which assumed that a low supply
comes with a cold, slow corner. The span per picoampere of step depends on temperature rather than
supply (9.6 mV/pA at -20 C, 11.4 mV/pA at 85 C, within 2 % between 1.62 and 1.98 V), because the
soft reset takes back less of the swing when hot. The step is now 24 pA falling 0.165 %/C, and the
rerun at ff, 1.62 V and 85 C gave an INL of 0.024 % and a readout error of 0.065 mV (extracted core).
