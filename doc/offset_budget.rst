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
     - 7.92
     - 13.71
     - 11.56 at the former 32/2 nf 4
   * - current-source unit, pfet_01v8 20/2
     - 3.96
     - 13.98
     - Vdsat 0.109 V, Vsd 0.531 V (13.94, 0.111 V at the former 10/1)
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
puts the follower at 0.889 rather than 1 because the kit model's threshold also enters its mobility
terms. The inverters only move the edge of the complementary gate, and their sensitivity is at most
1e-4, the resolution of the printed figure.

.. list-table:: Follower 64/2 nf 8 and current sources 20/2, tt, schematic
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
     - 13.71
     - 1.361
     - 0.889
     - 1.210
   * - current-source pair
     - 4 pfet_01v8, two a path
     - 20/2
     - Vt 0.926 mV, I/I 1.29 %
     - 13.98 over 13.71
     - 0.944
     - 0.524
     - 0.970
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
     - 1.66
     -
     - 1.55

The offset bench gives 1.197 mV over its 30 fixed seeds at tt with these sizes on the schematic
(``make offset_budget``), and 1.747 mV with the extracted core (``signoff sim signoff/zebcolumn.toml
offset --corner tt --samples 30``). The extracted core draws each follower as two halves and numbers
its devices differently, so the same seeds give other draws. With the first circuit's 32/2 follower
and 10/1 sources the budget was 1.925 mV (follower) and 2.233 mV (current sources), 2.95 mV in all
(2.83 mV from the sensitivities), against 2.028 mV from the bench.

The fixed seeds read low on the schematic. ``mismatch/operating_point.sp`` also prints each device's
``delvto`` in every sample, and the offset of each sample is split by the sensitivities above
(``make offset_budget``). The 30 seeds draw the current-source thresholds below the kit's sigma, and
their part is correlated with the followers' part by -0.30:

.. list-table:: Split of the 30 samples at tt, schematic
   :header-rows: 1

   * - Sizes
     - Follower part (mV)
     - Current-source part (mV)
     - Switch part (mV)
     - Remainder (mV)
     - Bench sigma (mV)
   * - follower 32/2 nf 4, sources 10/1
     - 1.617
     - 1.814
     - 0.012
     - 0.150
     - 2.028
   * - follower 64/2 nf 8, sources 10/1
     - 1.168
     - 1.523
     - 0.012
     - 0.148
     - 1.617
   * - follower 64/2 nf 8, sources 20/2
     - 1.170
     - 0.770
     - 0.011
     - 0.150
     - 1.197

The remainder is what the linear split leaves. It comes from the devices outside the read paths,
which move the hold level by 14 mV (sigma) and with it the followers' operating points.

Sizes
-----

With the first circuit's sizes the current-source pair carried the larger share (2.23 mV against
1.93 mV). Both levers were taken. The follower doubled from 32/2 nf 4 (64 um2) to 64/2 nf 8
(128 um2), which lowers the follower part and, through the follower's higher gm/I, the
current-source part too. The current-source units and the bias diode they mirror lengthened from
10/1 to 20/2 at the same W/L, which keeps the 1:2 mirror, the 8 uA and a Vdsat of 0.109 V while
halving their threshold sigma. The inl bench's replica of a unit, which prints ``headroom_mv``,
follows the unit. The follower's gate adds about 0.36 pF that couples the next stage's kick into
the hold, and the vbp node's gate capacitance grows about four times, so the rows that these
devices touch were run again:

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Corner
     - First circuit
     - Follower 64/2, sources 20/2
     - Limit
   * - offset_sigma (offset_mv, 30 samples)
     - tt
     - 2.028 mV
     - 1.747 mV
     - 4 mV
   * - offset budget (gm/I)
     - tt
     - 2.95 mV
     - 1.66 mV
     -
   * - wake_error (error_mv)
     - ss_cold
     - 0.00047 mV
     - 0.00046 mV
     - 1 mV
   * - wake_error_1us (error_1us_mv)
     - ss_cold
     - 0.01551 mV
     - 0.0186 mV
     - 1 mV
   * - inl (inl_pct)
     - ss_cold
     - 0.184 %
     - 0.155 %
     - 0.5 %
   * - inl (headroom_mv)
     - ss_cold
     - 333 mV
     - 380 mV
     - at least 50 mV
   * - active_power (active_uw)
     - tt
     - 46.3 uW
     - 46.7 uW
     - 100 uW

The first circuit's figures are from the schematic at commit 031caa8. The new ones are from
``signoff sim signoff/zebcolumn.toml`` with the extracted core at commit 967e5c3 (wake, inl and
power without samples, offset with 30). Every row at every corner is in the README's results.
