Design review
=============

The plan of the column was reviewed before design work began, a second set of cases was raised
against the plan later, and a third against the first whole circuit. The finished column and the
plan of its second stage, which makes it ready for an array, were reviewed in turn. Every case below was worked through against the specification's limits, the
plan was changed where the case held, and the last column names the test or run that covers it in
this project. Bench names refer to the decks under ``benches/`` run by ``signoff/zebcolumn.toml``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - pfet_01v8 followers have a threshold near 1.1 V at ss_cold, which leaves the current source
       without headroom at the top of the range and bends the output by about 2.6 %.
     - breaks inl, test_levels
     - Followers are pfet_01v8_lvt with bulk tied to source (64/2 since the offset budget, 32/2 in
       the first circuit), and the current sources are pfet_01v8 units with a Vdsat near 0.1 V
       (20/2 since the offset budget, 10/1 before).
     - ``inl`` prints ``headroom_mv`` (source Vsd less Vdsat at the dark level) at every corner;
       ``inl`` and ``testmode`` at ss_cold.
   * - DR-2
     - A dark level of 0.3 V at ss_cold takes the column to 0.07 V at full signal, where the load has
       lost 1 to 4 % of its current.
     - breaks inl at ss_cold
     - The pixel follower is nfet_01v8_lvt 10/0.5 and the load units are 4/4. In the schematic run
       of ``.ci/run`` at commit 127cab3 the dark column sits at 0.42 V at ss_cold and falls to
       0.19 V at full signal, where the load current is 2.5 % below its dark value. The change is
       smooth over the range, so it shows mostly as gain, and INL at ss_cold is 0.18 %.
     - ``inl`` prints ``col_min_v`` and ``load_current_ua_0`` to ``_8`` at every corner.
   * - DR-3
     - With a soft reset the reset level depends on the frame before, so INL against the programmed
       swing bows by about 5 %.
     - makes inl meaningless
     - The INL input is the photodiode difference probed in the same run, and every measured pixel
       is read after an unmeasured line of its own.
     - ``tests/test_measure_inl.py`` (lagging swing case); ``inl`` prints ``history_mv``.
   * - DR-4
     - A reference with long windows samples later than the device, while the photocurrent or the
       photodiode's own leakage moves the pixel.
     - makes acquire and readout meaningless
     - References open at the device's opening instant, with the same reset and photocurrent timing,
       and the settling script refuses a reference that still moves.
     - ``tests/test_measure_settling.py`` (1 mV/us reference refused); ``acquire`` and ``readout``
       at ff_hot.
   * - DR-5
     - A wake reference started from the same release compares two unsettled samples.
     - makes wake meaningless
     - The wake delay is a sequencer parameter, and the reference is released 22 us before the same
       opening instant.
     - ``tests/test_measure_wake.py`` (reference with the test's release refused); ``wake``.
   * - DR-6
     - A PMOS bias node of about 2.6 pF recharging from 1 uA needs about 4 us after power-down.
     - breaks wake at ss_cold
     - ibias_p is 4 uA into one pfet_01v8 unit against two in each source, the load gate is six
       4/4 units. The units are 20/2 since the offset budget, which leaves the 1 us wake at
       0.019 mV at ss_cold.
     - ``wake`` prints both bias nodes against time.
   * - DR-7
     - In test mode the column load's reference would float while the bench current still flows,
       and leaving test mode restarted the load with no wake delay.
     - makes testmode meaningless
     - load_pd shorted ibias_n to vss in the first circuit. Since RR-4 it opens ibias_n with a series
       switch and holds the mirror gate at vss, so the pin rises to the reference leg's rail and carries
       no current. The sequencer waits the wake delay after any fall of load_pd.
     - ``testmode`` prints ``ibias_n_min_v``, ``ibias_n_max_v`` and ``exit_error_mv``.
   * - DR-8
     - A 50 pA leakage budget alone spends the droop limit, and C_H is 0.875 pF at ff_hot.
     - minor
     - Leakage budget of 10 pA and C_H at its corner.
     - ``droop`` at ff_hot prints ``hold_current_pa``.
   * - DR-9
     - The pedestal estimate left out the overlap charge.
     - minor
     - Pedestal of 0.6 to 1.1 mV in the budget.
     - ``python3 -m zebcolumn.pedestal`` and its tests; a pedestal block run comes with the model.
   * - DR-10
     - A 16 um2 pfet_01v8 pair alone gives 2.07 mV offset sigma.
     - minor
     - Follower area 64 um2, 128 um2 since the offset budget (LR-5).
     - ``offset`` with 30 samples.
   * - DR-11
     - The next stage's switch barely conducts near 1.2 V at 1.62 V.
     - minor
     - The bench's next stage is an nfet_01v8_lvt and pfet_01v8_lvt transmission gate.
     - ``readout`` prints ``next_stage_error_mv``.
   * - DR-12
     - About 70 runs at a 50 MHz time step may not fit 30 minutes.
     - risk to CI time
     - 2 us holds outside droop, only measured nodes saved, faults on short benches.
     - The time of ``.ci/run`` is recorded in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - The test string had no disconnect, so with the references on it draws 0.29 uA or more in
       power-down.
     - breaks powerdown_current
     - A transmission gate in series with the string at ref_hi, closed only by test_en, which is
       low in power-down.
     - ``power`` keeps the references on and adds the ref_hi current to ``pd_na``.
   * - R2-2
     - A tap select stuck at tap 7, a reversed tap order or a dead column gate still gives a
       straight line of levels.
     - makes test_levels meaningless
     - The test-level script refuses levels out of order, steps outside 0.5 to 1.5 times the mean
       step, and a span more than 5 % from the reference span times the follower gain.
     - ``tests/test_measure_testlevels.py``.
   * - R2-3
     - A change of run or test_mode within a line could cut the hold of the last row short.
     - breaks the hold through readout
     - run and test_mode act only at the end of a line's hold, and pd, load_pd and test_en change
       only there.
     - The rule is in ``rtl/sequencer.sv``. ``sequencer_bench`` changes run and test_mode in the
       middle of lines, with one-cycle pulses and a drop of run during the wake, and checks that
       every output follows its model, which acts on them only at the end of the hold.
   * - R2-4
     - Without a configuration of kind analog for the drawn core, its DRC, LVS and extraction are
       never judged, and the extracted rows run on the schematic.
     - makes acquisition_error and droop unproven
     - readout_core is drawn by ``layout/readout_core.tcl`` and judged by
       ``signoff/readout_core.toml`` (DRC in both decks, LVS, extraction and the core_acquisition
       row). The column's benches simulate the extracted core. Antenna and density rules are not
       run on it.
     - ``signoff run signoff/readout_core.toml``; its layout fault (a follower well tied to vdd) is
       caught by LVS.

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR-1
     - Every bench but ``inl`` started its photodiodes at 1.3 V, which the soft reset cannot reach at
       1.62 V since the reset device only pulls up. At ss_cold ``acquire`` put the dark column at
       0.555 V where a pixel set by its own reset gives 0.42 V.
     - hides the ss_cold operating point
     - Every photodiode starts at vdd - 0.6 V, below its reset level at every corner, and an
       unmeasured reset at the run's own corner sets it: a first-pass line in ``acquire``,
       ``readout``, ``droop``, ``offset`` and ``power``, a first reset through kit or2 gates in
       ``wake`` and ``testmode``, and a reset replica pixel that sets the ``noise`` dark level. The
       bright row of ``acquire`` and ``readout`` swings 300 to 350 mV below its reset level, past the
       signal range, so the column reaches the bottom of its range, and each hold steps from it to a
       dark pixel and back.
     - ``acquire`` and ``readout`` print ``col_min_v``; the crossings at 1.62 V. A pixel driven far
       past the range is the open item ``over_range_pixel`` (see the note on the over-range pixel).
   * - LR-2
     - The soft reset leaves a bright pixel 0.17 V below a dark one after one reset at ss_cold,
       which the next frame reads as image lag, and no row judges it.
     - datasheet
     - A short lag bench measures it at each corner, and the datasheet states it as the pixel's.
     - ``lag``, run at three corners by ``make lag`` within ``make check`` and judged by no row: 6.3 %
       at tt, 4.9 % at ss_cold and 8.0 % at ff_hot of a 250 mV bright frame after three dark frames
       (core extracted). The bright pixel's reset falls 40 to 50 mV short, not the 0.17 V seen before
       LR-1, which came from the 1.3 V starts. With the flushed reset the bench is the ``lag`` row,
       judged in flush mode at the three corners, with soft mode printed beside it.
   * - LR-3
     - Consecutive row selects, and tap k against tap 7 in test mode, change on the same clock edge.
     - breaks the non-overlap of phases
     - One clock of all-off between consecutive selects and between taps, inside the 40 ns gaps.
     - ``sequencer_bench`` checks every pair of selects, taps, resets and sample clocks for overlap,
       and the all-off cycle between consecutive drivers, in eight parameter sets. A select that was
       off now rises 20 ns before shs closes, and tap k falls 20 ns after shs opens. The spacing of
       rst, shs and shr stays 40 ns.
   * - LR-4
     - test_levels and column_load ran without estimated wire loads on the tap lines, the string and
       the mirror gate.
     - minor
     - The slice carries estimated wire loads on every tap line, test_en, ref_hi and ref_lo (the
       string's ends), the load's mirror gate (20 fF), ibias_p and both outputs. The string's inner
       nodes and the tap mux are inside the test_levels cell and carry none.
     - ``wake`` and ``testmode``.
   * - LR-5
     - The offset sigma of 2.01 mV is half the limit, and the share of each device pair is not
       known.
     - minor
     - A budget by device pair from the PDK's matching constants and each device's gm/I put the
       current-source pair (1.88 mV) ahead of the follower pair (1.36 mV with a 64/2 follower). The
       follower doubled to 64/2 (128 um2) and the current sources and bias diode lengthened to 20/2
       at the same W/L. The offset sigma is 1.75 mV at tt (30 samples, extracted core).
     - ``offset`` with 30 samples; the offset budget and the mismatch records at ss_cold and
       ff_hot.

Review of the finished column and of the second-stage plan
----------------------------------------------------------

The findings below were closed with the anti-eclipse clamp and the opened bias pins. SR-4 is closed
with the flushed reset in the next section. RR-2 and RR-5 and SR-1 and SR-2 (exposure) belong to the
next part of the stage, and the drawing part of RR-1 to the slice's layout. They stand as open items in ``signoff/pending``. Figures are from the run of
``.ci/run`` on a clean clone of commit 456a7c6, readout core extracted and the other blocks on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RR-1
     - The array stub's 0.5 pF of column wire suits no pixel pitch. A 15 um pixel gives 7.2 mm of
       column, about 1.4 pF, and the column was 19 to 28 % light.
     - the column can't be arrayed
     - The stub carries 1.4 pF of wire, and every row was rerun. The model's column capacitance is
       now 6.01 pF at tt. Acquire's worst figure (0.198 mV) and readout's (0.164 mV) stay under
       half their limit, so the load current stays 5 uA.
     - Every row of ``signoff/zebcolumn.toml``; the drawing part is the open item
       ``slice_layout``.
   * - RR-3
     - A pixel lit at 20 to 35 nA loses its reset level during the reset sample and reads black.
       The open item over_range_pixel blamed the next line's signal sample.
     - a bright sun reads black
     - An anti-eclipse clamp (``eclipse_clamp``, a copy of the pixel follower with a drain switch
       on ae_en) holds col during the reset sample of a normal line, at a level from
       ``clamp_reference`` that tracks the soft-reset level. over_range_pixel was removed, and its
       note says what it had judged.
     - ``eclipse`` row: the smaller output of a pixel lit at 100 nA through its line and of a
       saturated pixel, over the full-scale output, is 1.99, 1.13 and 2.28 at tt, ss_cold and ff_hot (at least
       1.0).
   * - RR-4
     - The power-down row held only because the benches switched their ideal bias currents off with
       pd, while the slice clamped both bias pins to a rail.
     - the power-down row holds only with ideal references
     - load_pd opens ibias_n and pd opens ibias_p through series switches, with the mirror gate at
       vss and vbp at vdd. Every bench feeds both pins from mirror legs that stay on.
     - ``power`` (power-down current 40.0 nA at ff_hot, the legs counted), ``wake`` (0.162 mV at
       2 us, worst corner).
   * - RR-6
     - The line after a pixel far past the range read about 0.5 mV off its output after a normal
       line, and no bench judged that line's output.
     - a row after a saturated row reads off
     - The eclipse bench reads a dark pixel after the eclipsed and after the saturated pixel and
       sets its output against the same line after a full-scale pixel.
     - ``after_saturated`` row, 0.039, 0.013 and 0.082 mV at tt, ss_cold and ff_hot (at most 1 mV).
   * - SR-3
     - A follower clamp 50 mV above its level still carries 0.85 to 1.44 uA of the load and moves
       every normal reset sample by 5 to 14 mV, and a minimum clamp adds offset.
     - a clamp margin that moves every normal reset sample
     - The clamp's reference runs at a current density that puts it about 6.5 n vt below the
       soft-reset level, a drop that grows with temperature. The pixel follower went from 10/0.5 to
       20/0.5, which raised the ss_cold dark column from 0.42 to 0.445 V at the lowest normal reset
       level (0.46 to 0.49 V after repeated dark resets) and leaves the clamped level room above the
       eclipsed pixel's own sample. The plan's 0.50 V was not reached. A wider follower would cost
       more photodiode capacitance (20/0.5 already adds about 23 %), and 0.445 V meets both bounds
       at ss_cold with the eclipse ratio at 1.13 and the clamp share at 0.052 %. The clamp is enabled in every normal line
       of every bench, so it is in the offset run with its mismatch.
     - ``clamp_share`` row, 0.045, 0.052 and 0.039 % at tt, ss_cold and ff_hot (at most 0.15 %); ``offset``
       (1.78 mV, 30 samples); ``inl`` and ``acquire`` with the clamp enabled.

Two statements of the review are also made good. The model's read-noise budget now counts the next
stage's own kT/C, which the .noise estimate holds since it reads at the next stage's capacitor, and
every document that says the core passes DRC says that antenna and density rules are not run.

Review of the bias pins and clamp
---------------------------------

The findings below are closed with the flushed reset. CR-3's other part and CR-4 and CR-5 belong to
the exposure control, and stand with it in ``signoff/pending``. Figures are from the run of
``.ci/run`` on a clean clone of commit ea5da25, readout core extracted and the other blocks on the
schematic, unless a note says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-4
     - Running the existing benches in a second reset mode would add about 865 to 1256 s to CI.
     - CI time
     - Flush is the mode of every bench. Soft mode runs in the lag bench beside flush mode, and the
       other soft-mode figures come from ``make soft-mode`` (``doc/soft_mode.rst``).
     - CI time in the README; ``lag`` prints both modes.
   * - CR-1
     - The wake bench released its reference exactly 22 us before the first sample, so the wake
       script's 22 us check rested on a few picoseconds of buffer skew.
     - wake gives no figure after any new gate on pd
     - The reference sequencer waits 1101 cycles, so its release comes 22.02 us before the sample.
     - ``wake`` at the three corners (0.0011, 0.0005 and 0.266 mV at tt, ss_cold and ff_hot, at most 1 mV).
   * - CR-2
     - A flush slot of 0.21 us would lower the normal reset level by about 36 mV at ss_cold against
       the clamp's fixed level and take the clamp share to about 0.27 %.
     - breaks clamp_share at ss_cold
     - The flush slot is 0.1 us (FLUSH_CYCLES of 5), and the soft part of 0.4 us that follows sets the
       reset level. The flush takes vrd to one lvt threshold below vdd, not to ground, so the soft part
       starts 0.27 to 0.44 V under the soft-reset level.
     - ``clamp_share`` in flush mode (0.030, 0.045 and 0.021 % at tt, ss_cold and ff_hot, at most 0.15 %); ``lag`` (0.0036, 0.020 and 0.0057 % in flush mode).
   * - CR-3 (flush)
     - A shutter reset in power-down needs vrd at vdd whenever no flush is asked for.
     - breaks wake or exposure
     - reset_drain is driven by the flush line alone and holds vrd at vdd while flush is low, power-down
       included. The sequencer raises flush only in the first cycles of a row reset in flush mode.
     - ``sequencer_bench`` checks flush every cycle (no flush outside a reset pulse, in test mode or
       in power-down); ``power`` with the array's reset drains on vrd.
   * - CR-6
     - A power bench that waited for the array's photodiodes to fall to their power-down level would
       run about 0.9 ms, and CI was already at its 30-minute aim.
     - CI and the power bench
     - The array stub carries the other 479 rows' reset devices on vrd, each facing its photodiode,
       whose level comes from the operating point, where the photodiode's leakage balances its off
       reset device, about 0.09 V at ff_hot. The power bench keeps its length.
     - ``power`` (59.1 nA at ff_hot, against 40.0 nA without the array on vrd); CI time in the README.
   * - CR-7
     - About 108 uV of the 203 uV read-noise estimate at tt entered through the bias pins, and part of
       it comes from the reference that an array shares, which shows as row noise.
     - row noise, no row
     - The noise bench prints the part through the bias pins (the total against noiseless pin
       currents) and the part from the shared reference diodes (the total against the same run with
       those diodes' noise shorted), each as the root of the difference of squares.
     - ``noise`` at the three corners (totals of 203, 166 and 243 uV at tt, ss_cold and ff_hot, of which 108, 87 and 129 uV through the bias pins and 67, 56 and 79 uV from the shared reference); stated in the datasheet.
   * - CR-8
     - With 317 more clamps on vclamp, vclamp was still 3.7 to 21 mV high when the reset sample
       opened, and the clamp share rose to 0.38 to 0.55 %.
     - every normal reset sample of an array is clamped
     - The clamp's switch moved from its drain to its source (an 8/0.15 copy of the pixel select on
       ae_en), so the clamp's drain stays at vdd and its channel is parted from the column while ae_en
       is low. clamp_reference runs four replica units at 4 uA each, the current density of before,
       with a 16 uA sink and 10 pF on vclamp.
     - ``eclipse`` with an edge's load on vclamp, 319 more clamps with their switches from kit
       devices, dark and eclipsed (vclamp within 0.085 mV of its quiet level when the reset sample opens in both cases; eclipse 2.03, 1.13 and 2.33, clamp share 0.030, 0.045 and 0.021 % at tt, ss_cold and ff_hot).
   * - CR-9
     - The settling script looked at the last 0.32 to 0.52 us of a reference's window only, and at
       ff_hot fitted the reference against its photodiode with a free slope, which also absorbed a
       ramp of the reference's own.
     - the acquisition rows' reference guard is blind at ff_hot
     - The photodiode is taken out at the photodiode-to-column gain measured in the same run between
       the line's two openings, and the rest must stay within 0.05 mV. The reference columns' next
       stages sample in the first two lines only, and the readout bench's reference selects come
       from sources of their own, so a signal reference is judged over 2.30 us.
     - The settling script's tests (a source leaking 1 mV/us with a ramp of its own is refused);
       ``acquire``, ``readout`` and ``core_acquire`` at ff_hot (0.130, 0.360 and 0.118 mV at ff_hot, no reference refused).

Findings on the landed column
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LC-1
     - clamp_reference drew 17 uA through power-down, 55 nA a column, 114 nA in all at ff_hot.
     - breaks power-down current
     - pd turns its replicas off, and its biased sink holds vclamp at vss.
     - ``power`` (powerdown_current_edge), ``eclipse`` (clamp_wake).
