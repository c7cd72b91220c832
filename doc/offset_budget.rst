Offset budget
=============

The column offset is the spread of the double-sampled output (out_rst less out_sig) of a dark pixel
across columns. The pixel and the column load act on both samples alike, so only the two read paths
differ. Each path has a sample_hold (an nfet_01v8 and pfet_01v8 1/0.15 transmission gate with its own
inverter, onto a 1 pF cap_mim_m3_1 hold) and a pmos_follower (a pfet_01v8_lvt follower with bulk tied
to source, fed by two pfet_01v8 current-source units on the shared vbp). The bias diode in
readout_core is common to both paths and drops out.

The specification's limit is a sigma of 4 mV. The design aims at 2 mV.

Mismatch model of the PDK
-------------------------

In sky130A (``libs.tech/combined``) mismatch is a threshold shift only. In
``continuous/models_fet.spice`` every device passes ``delvto`` to its BSIM4 instance, and the
mismatch part of it is

    sw_mm_vth0_<device> * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1.0,1) / sqrt(l*w*mult)

with l and w in um (the models set a scale of 1e-6) and one draw for every instance.
``MC_MM_SWITCH`` is 1 in a sampled run and 0 otherwise. The oxide and mobility terms of the same
subcircuits are commented out. For nfet_01v8 the term sits inside ``swx_vth``, which is multiplied by
(0.008·8/l + 0.992)(0.035·7/w + 0.965)(0.001·56/(w·l) + 0.999), a factor of 2.36 at 1/0.15. The
pfet_01v8 and pfet_01v8_lvt terms are not scaled. The coefficients are the matching constants of
``continuous/models_global.spice``:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value (V·um)
   * - sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt
     - 1.089e-2
   * - sw_mm_vth0_sky130_fd_pr__pfet_01v8
     - 5.856e-3
   * - sw_mm_vth0_sky130_fd_pr__nfet_01v8
     - 3.356e-3

The hold capacitors also carry a mismatch term (``sw_mm_cmim``, 4.7e-3 on the area in
``continuous/models_capacitors.spice``), which is 0.02 % on each 1 pF hold and moves the output by
well under 1 uV.

Operating point
---------------

The gm/I of each device is taken at the dark level of the offset bench at tt, after the second line,
from the schematic (``mismatch/operating_point.sp``, run by ``make offset_budget``). Both paths agree
to within 0.01 %.

.. list-table::
   :header-rows: 1

   * - Device
     - Current (uA)
     - gm/I (1/V)
     - Other
   * - follower, pfet_01v8_lvt 64/2 nf 8
     - 7.82
     - 13.75
     - 11.56 at the former 32/2 nf 4
   * - current-source unit, pfet_01v8 10/1
     - 3.91
     - 13.94
     - Vdsat 0.111 V, Vsd 0.532 V
   * - switch nfet_01v8 1/0.15
     -
     -
     - Vgs 1.069 V against Vth 0.879 V at the end of the signal sample
   * - switch pfet_01v8 1/0.15
     -
     -
     - Vsg 0.731 V against \|Vth\| 0.902 V, below threshold at the dark level

Budget
------

A follower passes its own threshold shift to the output. A current-source unit carries half the
follower current, so its threshold shift reaches the output as (gm/I of the unit) / (gm/I of the
follower) / 2, and the two units of a path add in root-sum-square. A switch's threshold shift
changes its channel charge by Cox·W·L·ΔVt, of which half is taken onto the hold (Cox is
8.32 fF/um² from the 4.148 nm oxide of ``models_global.spice``). Only the nfet counts here, because
the pfet is below threshold at the dark level. Each pair is one path against the
other, hence a factor of √2.

As a check, ``mismatch/threshold_sensitivity.sp`` moves the ``delvto`` of one device at a time by
10 mV and runs the dark line again. Its output shift per volt is given beside the gm/I figure. It
puts the follower at 0.887 rather than 1 because the kit model's threshold also enters its mobility
terms. The inverters only move the edge of the complementary gate, and their sensitivity is at most
1e-4, the resolution of the printed figure.

.. list-table:: Follower 64/2 nf 8, tt, schematic
   :header-rows: 1

   * - Pair
     - Devices
     - Sizes (um)
     - Sigma of each device
     - gm/I (1/V)
     - Output sigma, gm/I (mV)
     - Sensitivity
     - Output sigma, sensitivity (mV)
   * - follower pair
     - 2 pfet_01v8_lvt
     - 64/2 nf 8
     - Vt 0.963 mV
     - 13.75
     - 1.361
     - 0.887
     - 1.208
   * - current-source pair
     - 4 pfet_01v8, two a path
     - 10/1
     - Vt 1.852 mV, I/I 2.58 %
     - 13.94 over 13.75
     - 1.878
     - 0.518
     - 1.918
   * - switch charge
     - 2 nfet_01v8, 2 pfet_01v8
     - 1/0.15
     - Vt 20.4 mV (n), 15.1 mV (p)
     - 
     - 0.018
     - 0.0005 (n), 0.0002 (p)
     - 0.015
   * - switch inverters
     - 2 nfet_01v8, 2 pfet_01v8
     - 0.42/0.15, 0.84/0.15
     - Vt 55.4 mV (n), 16.5 mV (p)
     -
     -
     - 1e-4 at most
     - under 0.003
   * - total, root-sum-square
     -
     -
     -
     -
     - 2.32
     -
     - 2.27

The offset bench gives 1.617 mV over its 30 fixed seeds at tt (``signoff sim signoff/zebcolumn.toml
offset --corner tt --samples 30 -j 2``, schematic). With the former 32/2 follower the same budget
was 1.925 (follower) and 2.233 (current sources), 2.95 mV in all (2.83 mV from the sensitivities),
against 2.028 mV from the bench.

The fixed seeds read low. ``mismatch/operating_point.sp`` also prints each device's ``delvto`` in
every sample, and ``mismatch/offset_split.py`` splits the offset of each sample by the sensitivities
above (both run by ``make offset_budget``, the 32/2 figures from the same decks at commit 031caa8).
The 30 seeds happen to draw the current-source thresholds 12 % below the kit's sigma, and their part
is correlated with the followers' part by -0.30:

.. list-table:: Split of the 30 samples at tt
   :header-rows: 1

   * - Follower
     - Follower part (mV)
     - Current-source part (mV)
     - Switch part (mV)
     - Remainder (mV)
     - Bench sigma (mV)
   * - 32/2 nf 4
     - 1.617
     - 1.814
     - 0.011
     - 0.151
     - 2.028
   * - 64/2 nf 8
     - 1.168
     - 1.522
     - 0.012
     - 0.148
     - 1.617

The remainder is what the linear split leaves. It comes from the devices outside the read paths,
which move the hold level by 14 mV (sigma) and with it the followers' operating points.

Sizes
-----

The current sources carry the larger share. Lengthening them is the lever, but the units mirror the
bias diode in readout_core (pfet_01v8 10/1, mirrored 1:2), so their length must change with the
diode's. With units of 20/2 against the 10/1 diode, the mean follower current of the 30 samples at
tt fell from 7.74 to 5.65 uA (``mismatch/operating_point.sp``, schematic). The inl bench's
current-source replica, which prints ``headroom_mv``, copies the 10/1 unit and has to follow as
well.

The follower was therefore doubled from 32/2 nf 4 (64 um²) to 64/2 nf 8 (128 um²). This lowers the
follower part, and through the follower's higher gm/I the current-source part too. Its lower Vsg
leaves the current sources more headroom. It also doubles the gate capacitance through which the
next stage's kick reaches the hold (about 0.36 pF at 32/2, in the note on next-stage sampling). The
rows that the follower touches were run again on the schematic:

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Corner
     - Follower 32/2 nf 4
     - Follower 64/2 nf 8
     - Limit
   * - offset_sigma (offset_mv, 30 samples)
     - tt
     - 2.028 mV
     - 1.617 mV
     - 4 mV
   * - offset budget (gm/I)
     - tt
     - 2.95 mV
     - 2.32 mV
     -
   * - wake_error (error_mv)
     - ss_cold
     - 0.00047 mV
     - 0.00047 mV
     - 1 mV
   * - wake_error_1us (error_1us_mv)
     - ss_cold
     - 0.01551 mV
     - 0.01596 mV
     - 1 mV
   * - inl (inl_pct)
     - ss_cold
     - 0.184 %
     - 0.187 %
     - 0.5 %
   * - inl (headroom_mv)
     - ss_cold
     - 333 mV
     - 380 mV
     - at least 50 mV
   * - readout_settling (settle_error_mv)
     - tt
     - 0.1169 mV
     - 0.1169 mV
     - 1 mV
   * - acquisition_error (error_mv)
     - tt
     - 0.0546 mV
     - 0.0442 mV
     - 1 mV

The figures are from ``signoff sim signoff/zebcolumn.toml wake inl --corner ss_cold -j 2`` and
``signoff sim signoff/zebcolumn.toml acquire readout --corner tt -j 2``, the 32/2 column at commit
031caa8. The other corners of acquire and readout were not run again. At ss_cold and ff_hot the offset bench gives 1.588 and 1.650 mV over the same seeds (see
Mismatch records). The bench figure now meets the 2 mV aim, while the budget, at 2.32 mV, does not.
Units and bias diode of 20/2 (W/L and so Vdsat kept) would bring the current-source part to
0.94 mV and the budget to 1.65 mV. That estimate is from the same gm/I and has not been simulated
in the project, and the wake rows must be run again with it, because the vbp node's gate
capacitance grows about four times.
