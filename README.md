# zebcolumn

zebcolumn is the column read-out of a rolling-shutter 3T image sensor in SKY130, for one supply of
1.62 to 1.98 V and -20 to 85 C. The pixel's source follower drives the column line against a
current-sink load. Two transmission-gate sample-and-holds take the signal level and, after the pixel
is reset, the reset level onto 1 pF MIM capacitors. Two PMOS source followers buffer the holds into
the next stage, and the difference of their outputs is the double-sampled output. A resistor-string
test-level generator can drive the column line in place of the pixel, and a SystemVerilog sequencer
makes every phase from a 50 MHz clock.

```
 pixel3t (bench array)          zebcolumn (one column slice)
 diode -> rst, sf, sel - col --+-- column_load   (ibias_n through a switch opened by load_pd)
 reset drain --------- vrd ----+-- reset_drain   (flush)
                               +-- test_levels   (ref_hi, ref_lo, tap0..tap7, test_en)
                               +-- eclipse_clamp (vclamp, ae_en)
                               +-- readout_core
                                     sample_hold (shs) -> pmos_follower -> out_sig
                                     sample_hold (shr) -> pmos_follower -> out_rst
                                     bias and power-down (pd)
                               +-- bias_switch   (ibias_p, opened by pd)
 clamp_reference (one per array edge, pd) -> vclamp
 sequencer (rtl/sequencer.sv) -> pd, load_pd, sel, rst, flush, shs, shr, ae_en, test_en, tap
                                 through sky130_fd_sc_hd buffers
```

The column is made ready for an array of 15 um pixels. Its benches load col with the wire of a
480-row column (7.2 mm, 1.4 pF) besides the 479 off row selects, and vrd with the other rows' reset
drains and 7.2 mm of wire. The pixel's reset drain sits on the column's vrd line. In flush mode, the
default, reset_drain pulls vrd to one lvt threshold below vdd and sinks the column for the first
0.1 us of every row reset, so every pixel and the column start the soft part of the reset from the
same levels, whatever the last frame was, and the soft reset's image lag is gone. The sequencer's
reset_mode input selects soft mode instead, with vrd held at vdd. The anti-eclipse clamp holds col
during the reset sample of a normal line, so that a pixel too bright to keep its reset level reads
at least full scale instead of black. The clamp is a copy of the pixel follower and row select whose
gate sits on vclamp, which clamp_reference makes for a whole edge of the array from replicas of the
pixel's reset device run at a current density about a thousand times that of a soft reset's end.
The clamp's level then tracks the soft-reset level over process and supply, about 6.5 n vt below
it, a drop that grows with temperature as the clamp's subthreshold share of the load current asks.
In power-down both bias pins are opened by series switches while the mirror gate and the follower
bias are held at their off rails, so the array's bias references may stay on. clamp_reference powers
down with the array's pd, which turns its replicas off while its sink holds vclamp at vss, so it
draws only its 1 uA pin current and leakage.

readout_core is drawn by one script (`layout/readout_core.tcl`) and the column's benches simulate its
extracted netlist, with capacitance only. The pixel, the column load, the test-level generator, the
clamp, the clamp reference, the bias switch and the reset drain stay schematics, with estimated wire
loads at the slice. The eight 250 fF MIM units of the two holds
form a common-centroid 2 x 4 array, the followers are split into halves placed A B B A with
dummies, the current-source units and the bias diode share one common-centroid row, and grounded
metal shields the hold nodes from each other, the clocks and the outputs. The core is 80.8 x 93.2 um
and passes DRC in the Magic and KLayout decks and LVS. Antenna rules are not run, and density rules
are not run on the core.

![readout_core layout](doc/readout_core_layout.png)

## Results

Figures are from the run of `.ci/run` on a clean clone of commit a4d3897 (2026-12-26), in flush
mode. Rows marked core extracted simulate the extracted readout_core with the other blocks on the
schematic, and the sequencer in d_cosim where the bench has it. Worst is the worst corner of the
row's corners.

| Row | Limit | Netlist | tt | ss_cold | ff_hot | Worst |
|---|---|---|---|---|---|---|
| readout_settling (settle_error_mv) | 1.0 mV | core extracted | 0.313 | 0.265 | 0.360 | 0.360 |
| acquisition_error (error_mv) | 1.0 mV | core extracted | 0.180 | 0.140 | 0.130 | 0.180 |
| droop (droop_mv) | 1.0 mV | core extracted |  |  | 0.016 | 0.016 |
| offset_sigma (offset_mv, 30 samples) | 4.0 mV | core extracted | 1.428 |  |  | 1.428 |
| inl (inl_pct) | 0.5 % | core extracted | 0.043 | 0.144 | 0.206 | 0.206 |
| wake_error (error_mv) | 1.0 mV | core extracted | 0.0010 | 0.0004 | 0.266 | 0.266 |
| test_levels (deviation_mv) | 2.0 mV | core extracted | 0.074 | 0.176 | 0.185 | 0.185 |
| active_power (active_uw) | 100 uW | core extracted | 52.0 |  |  | 52.0 |
| powerdown_current (pd_na) | 100 nA | core extracted |  |  | 59.0 | 59.0 |
| powerdown_current_edge (pd_edge_na) | 100 nA | core extracted |  |  | 62.3 | 62.3 |
| read_noise (read_noise_uv), stretch | 300 uV | core extracted | 203 | 166 | 243 | 243 |
| wake_error_1us (error_1us_mv), stretch | 1.0 mV | core extracted | 0.0083 | 0.012 | 0.272 | 0.272 |
| model_agreement (midscale_error_mv) | 2.0 mV | model against core extracted | 0.028 | 0.113 | 0.071 | 0.113 |
| sequencer_bench (failures) | 0 | RTL | 0 |  |  | 0 |
| sequencer_reset (unknown_outputs) | 0 | RTL, 8 parameter sets | 0 |  |  | 0 |
| sequencer_setup_slack (setup_slack_ns) | at least 0 ns | routed sky130hd, slow and fast | 9.850 |  |  | 9.850 |
| sequencer_hold_slack (hold_slack_ns) | at least 0 ns | routed sky130hd, slow and fast | 0.119 |  |  | 0.119 |
| sequencer_route_violations (violations) | 0 | routed sky130hd | 0 |  |  | 0 |
| readout_settling_hot_low_supply, ff_hot at 1.62 V | 1.0 mV | core extracted |  |  | 0.338 | 0.338 |
| inl_hot_low_supply, ff_hot at 1.62 V | 0.5 % | core extracted |  |  | 0.231 | 0.231 |
| inl_fast_hot | 0.5 % | core extracted |  |  | 0.206 | 0.206 |
| eclipse (eclipse_ratio) | at least 1.0 | core extracted | 2.027 | 1.130 | 2.327 | 1.130 |
| after_saturated (after_saturated_mv) | 1.0 mV | core extracted | 0.097 | 0.024 | 0.107 | 0.107 |
| clamp_share (clamp_pct) | 0.15 % | core extracted | 0.030 | 0.045 | 0.021 | 0.045 |
| clamp_wake (vclamp_wake_mv) | 2.0 mV | core extracted | 0.073 | 0.067 | 0.073 | 0.073 |
| lag (lag_pct), flush mode | 0.5 % | core extracted | 0.0036 | 0.020 | 0.0057 | 0.020 |
| core_acquisition (core_acquire.error_mv) | 1.0 mV | extracted | 0.168 | 0.072 | 0.118 | 0.168 |

The last row is the drawn core alone (`signoff/readout_core.toml`), driven from the column's own
pixel, load, reset drain and array. The two rows at 1.62 V keep in CI the crossing at which readout
and inl once gave no figure (see the note on the benches that failed hot at low supply), and
inl_fast_hot is the ff_hot part of inl alone, at which the planted narrow row select is aimed.
At 85 C the inl lines start about 60 mV from the dark level. Over the part of the range nearest it
the read-out fails the INL limit at ff and 85 C (see signoff/pending).
eclipse, after_saturated, clamp_share and clamp_wake are the project's own rows on the anti-eclipse
clamp, from the `eclipse` bench, which carries an edge's 319 more clamps on vclamp and wakes the clamp
reference before its first line. powerdown_current_edge is the project's own row on the power-down
current of a column with a 320th of the clamp reference, which serves the 320 slices of an edge.
lag is the project's own row on the flushed reset, from the `lag` bench, which prints soft mode's
lag beside it (7.04 %, 4.91 % and 9.64 % at tt, ss_cold and ff_hot). The sequencer's slack is the
worst of its slow and fast corners with a 5 % derate. Both configurations end SIGNOFF PASS, and every planted fault is caught
(`doc/faults.rst`).

With the flushed reset, readout's figure rose from 0.146 to 0.360 mV at ff_hot and from 0.164 to
0.313 mV at tt, still under half the limit, while acquire's moved by under 0.02 mV. A run at ff_hot outside CI put the
photodiodes of the column under test and of its references within 0.15 mV of each other at the
openings, so the rest lies between the columns' holds, and its cause was not found. The read noise at tt is 203 uV, of
which 108 uV enters through the bias pins and 67 uV of that comes from the reference that an array
shares, which appears as row noise (see the datasheet). The items in `signoff/pending` are the rest
of the array-ready stage: exposure control, the slice drawn in a 30 um width, and the tiled pair
with its LEF. The datasheet is `doc/datasheet.rst`.

Records outside CI, each with its generator and the commits of its runs. The mismatch records ran
on the core before its hold shielding (see the note on hold-to-hold coupling) and were not run again
after it. In nominal runs at ff_hot the shielding took the test levels' deviation from 1.23 to
0.066 mV and the testmode exit error from 1.76 to 0.25 mV. The crossings, the offset budget and the
mismatch records were made before the 1.4 pF column wire, the 20/0.5 pixel follower, the clamp, the
bias legs and the flushed reset, and were not run again with them, except the eclipse and power
benches at the seven crossings before the flushed reset (see the datasheet). The model records and
the datasheet's curves were made again at 15b0000, whose circuits and benches are those of ea5da25,
and the soft-mode record at 4c2de3d, whose circuits are those of ea5da25. The clamp reference's
power-down came after them, and the benches behind them keep the reference on.

| Record | Document | Made by |
|---|---|---|
| every bench once at seven supply, temperature and process crossings | `doc/crossings.rst` | `make crossings` |
| offset budget by device pair | `doc/offset_budget.rst` | `make offset_budget` |
| offset with 30 samples at three corners, test levels with 30 samples at tt | `doc/mismatch.rst` | `make mismatch` |
| linearity of the model over 256 levels and the read-noise budget by source, at three corners | `doc/model_records.rst` | `make model-records` |
| acquire, readout and eclipse in soft mode at three corners | `doc/soft_mode.rst` | `make soft-mode` |
| the datasheet's curves | `doc/datasheet_*.png` | `make datasheet-plots` |

## Model

`zebcolumn/model.py` computes the double-sampled output of a line from the column's equations:
column slew at I/C_column and the pixel follower's settling into the column, acquisition through the
switch as e^(-Ts/(R_on C_H)), the pedestal as injected charge over C_H, droop as leakage over C_H, hold
kT/C, and the transfer of the pixel and of each follower. Every parameter comes from block runs at
the same corner, made by the command bench `model` (`zebcolumn/model_bench.py` with the decks in
`benches/model/`) on the extracted core and the schematic pixel and load. The same bench runs the whole
column with its sequencer on a mid-scale line and prints the model's output against the transistors'
(model_agreement), then the model's own figures under names that start with `model_`.

## Use

The whole column at the typical corner, with its sequencer in the loop, is run and its figures
printed by

    make column

The whole of CI (netlists, sequencer builds, synthesis check, `signoff run` on every configuration
in `signoff/`, the pytest tests and the open items) is run by

    .ci/run

It took 4785 s on 8 cores in the run above, 2985 s over the 30-minute aim, and it passes with an
empty HOME. Two runs of the lag bench shared the machine with it for about 6 minutes of its bench
stage. The column's configuration sets that time, with 3263 s of benches and 1505 s of planted
faults, where the run of ea5da25 took 1366 s and 561 s, also on 8 cores. The lag bench at tt, run
side by side on ac55598 and on fe98a9c, took 328 s and 350 s, so the clamp reference's power-down
adds about 7 % to that bench, and the cause of the rest of the rise was not found. The core's
configuration runs beside the column's, and the tests follow.
The faults' stage is set by narrow_pixel_select, which reruns inl at ff_hot, and the bench stage by
inl and readout, which each run a second time at 1.62 V for the crossing rows. The soft-mode figures,
which would have doubled the reset-dependent benches, are a make target outside CI.

The core's GDS is written to `build/layout/readout_core.gds` by `make layout`, and its picture in
`doc/` by `make layout-png`. No GDS or extraction is committed.

Every bench of `signoff/zebcolumn.toml` is run once, without mismatch samples, at the crossings of
the supply and temperature ranges in `crossings/zebcolumn.toml` by

    make crossings

which is not part of CI and writes its table to `doc/crossings.rst`. `make crossings-table` writes
the table again from the runs left in `build/crossings`.

The runs behind the offset budget (about 2 minutes on 2 cores) and the mismatch records, which take
about 50 minutes on 2 cores and are kept outside CI, are made by

    make offset_budget
    make mismatch

The model's records (linearity over 256 levels and the read-noise budget, about 10 minutes on 3
cores), the datasheet's curves (about 12 minutes on 6 cores), the sequencer's flow alone and its
logic checks alone are made by

    make model-records
    make datasheet-plots
    make flow
    make sequencer-checks

## Tools

The project needs `signoff`, which judges every row of the specification from the benches. Its last
line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 with d_cosim,
xschem, Icarus Verilog, Yosys with read_slang, Magic, Netgen and KLayout (for the core's layout,
DRC, LVS and picture), OpenROAD with the OpenROAD flow scripts in FLOW_HOME (for the sequencer's
flow), the sky130A PDK under PDK_ROOT, and Python 3 with the packages in `requirements.txt`. The
datasheet's curves also need the packages in `doc/requirements.txt`.

## Layout of the sources

| Path | Contents |
|---|---|
| `xschem/` | leaf cells pixel3t, column_load, sample_hold, pmos_follower, test_levels, eclipse_clamp, clamp_reference, bias_switch, reset_drain |
| `spice/` | readout_core and the zebcolumn slice |
| `layout/` | the readout_core layout script and the script that draws its picture |
| `rtl/` | the sequencer |
| `flow/` | the sequencer's OpenROAD flow script, its configuration and constraints |
| `benches/` | one ngspice deck for each row, the model's decks, bench includes, and the sequencer's wrappers, self-checking bench and reset test |
| `zebcolumn/` | the column model, its bench and records, measurement scripts used by the benches and the datasheet's curve generator, with tests in `tests/` |
| `signoff/` | configurations of the column and the drawn core, the locked limits and the open items |
| `crossings/` | configuration of the crossings and the generator of their table |
| `mismatch/` | decks and configuration of the offset budget and the mismatch records, and the record generator |
| `doc/` | the datasheet, the design review table, the planted faults, a note on each design failure met, the offset budget, the model and mismatch records |
