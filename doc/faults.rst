Planted faults
==============

Each planted fault is a patch in ``tests/faults/`` with a slip that a designer could make. signoff
applies it to a copy of the project, rebuilds, and runs the row named in the fault's entry, which must
then fail. The product never carries the slip. Figures are from the fault checks in the run of
``.ci/run`` on a clean clone of commit ea5da25.

.. list-table::
   :header-rows: 1
   :widths: 18 14 36 32

   * - Fault
     - Configuration
     - Slip
     - Caught by
   * - narrow_pixel_select
     - zebcolumn
     - The pixel's row select is a minimum 1/0.15 nfet_01v8, whose drop grows with the column level.
     - inl_fast_hot, 2.445 % at ff_hot (limit 0.5 %)
   * - load_mirror_ratio
     - zebcolumn
     - The column load's mirror diode is drawn at the width of its five sinks, so the column sinks 1 uA.
     - model_agreement, 9.19 to 10.10 mV at the three corners (limit 2 mV)
   * - clamp_replica_size
     - zebcolumn
     - The clamp reference's four replica units are drawn at the clamp's 20/0.5 in place of the reset
       device's 1/0.15, so vclamp sits 0.1 V or more nearer the soft-reset level.
     - clamp_share, 6.863 % at ss_cold and above the limit at tt, 0.071 % at ff_hot (limit 0.15 %)
   * - shs_into_reset
     - zebcolumn
     - An inclusive compare holds shs through the gap and one cycle into the row reset.
     - sequencer_bench, 2828 failed checks (limit 0)
   * - flush_to_reset_end
     - zebcolumn
     - The flush is bounded by the end of the row reset in place of its own slot, so the reset drains
       stay at the flush level until rst falls and the soft part of the reset never comes.
     - sequencer_bench, 4116 failed checks (limit 0)
   * - switch_gate_polarity
     - readout_core
     - The sample switch's pfet takes its gate from the clock in place of its inverse.
     - LVS of the drawn core
   * - follower_well_to_vdd
     - readout_core (layout)
     - The well ring of one half of the signal follower is tied to vdd in place of out_sig.
     - LVS of the drawn core

Load mirror ratio and the model
-------------------------------

The column load's mirror diode drawn at the width of its five sinks gives a 1:1 mirror, so the
column sinks 1 uA in place of 5 uA. Column slew, one of the model's equations, falls with it. The
model bench was run at tt on a copy with the patch applied (``signoff sim signoff/zebcolumn.toml model
--corner tt``, commit a96d5f3 with the patch, readout core extracted) and is compared with the same
bench in the CI run of commit 67ed83a without it. The model's code and decks are the same in both.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Without the slip
     - With the slip
   * - model_column_slew_v_per_us
     - 0.806
     - 0.148
   * - model_acquisition_error_mv
     - 5.1e-06
     - 66.7
   * - model_output_mv, mid-scale line
     - 106.15
     - 95.23
   * - transistor_output_mv, mid-scale line
     - 106.12
     - 88.46
   * - midscale_error_mv
     - 0.025
     - 6.76

The fault was first aimed at acquisition_error. With the slip the acquire bench's settled reference
itself moved by more than 0.05 mV before its opening at two corners, so the bench refused to give a
figure there, and signoff counts a run without a figure as no catch. It is therefore aimed at the
model's row, which fails at all three corners.

With the slip the column no longer settles in its sample window, and the model misses the
transistors by more than its 2 mV limit. The slew equation takes the sink current at the final level
and the column and hold capacitance together for the whole window, which is a simplification once
slewing fills most of the window. That the 6.8 mV come from this simplification was not checked
further. Within the signal range at 5 uA the column settles well inside the window, and the model
stays within 0.05 mV of the transistors at every corner.
