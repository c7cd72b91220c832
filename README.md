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
 pd -> rst, sf, sel ---- col --+-- column_load   (ibias_n, load_pd)
                               +-- test_levels   (ref_hi, ref_lo, tap0..tap7, test_en)
                               +-- readout_core
                                     sample_hold (shs) -> pmos_follower -> out_sig
                                     sample_hold (shr) -> pmos_follower -> out_rst
                                     bias and power-down (ibias_p, pd)
 sequencer (rtl/sequencer.sv) -> pd, load_pd, sel, rst, shs, shr, test_en, tap
                                 through sky130_fd_sc_hd buffers
```

The design is a first cut on the schematic. readout_core is not drawn yet, so every figure below is
from the schematic with estimated wire loads, and the rows that the specification judges on an
extracted layout (acquisition error and droop) are met on the schematic only.

## Results

Figures are from the schematic, in the run of `.ci/run` on a clean clone of commit 127cab3
(2026-12-25). Worst is the worst corner of the row's corners.

| Row | Limit | tt | ss_cold | ff_hot | Worst |
|---|---|---|---|---|---|
| readout_settling (settle_error_mv) | 1.0 mV | 0.113 | 0.085 | 0.078 | 0.113 |
| acquisition_error (error_mv) | 1.0 mV | 0.048 | 0.027 | 0.083 | 0.083 |
| droop (droop_mv) | 1.0 mV | | | 0.007 | 0.007 |
| offset_sigma (offset_mv, 30 samples) | 4.0 mV | 2.01 | | | 2.01 |
| inl (inl_pct) | 0.5 % | 0.067 | 0.184 | 0.036 | 0.184 |
| wake_error (error_mv) | 1.0 mV | 0.00014 | 0.00001 | 0.0015 | 0.0015 |
| test_levels (deviation_mv) | 2.0 mV | 0.093 | 0.071 | 0.188 | 0.188 |
| active_power (active_uw) | 100 uW | 46.3 | | | 46.3 |
| powerdown_current (pd_na) | 100 nA | | | 37.5 | 37.5 |
| read_noise (read_noise_uv), stretch | 300 uV | 190 | 160 | 229 | 229 |
| wake_error_1us (error_1us_mv), stretch | 1.0 mV | 0.012 | 0.011 | 0.011 | 0.012 |

The behavioural model (model_agreement) and the sequencer's own bench, reset test and flow are not
built yet. They stand in `signoff/pending` with the undrawn layout, the faults still to come, the
datasheet and the corner crossings, so the run ends SIGNOFF OPEN.

## Use

The whole column at the typical corner, with its sequencer in the loop, is run and its figures
printed by

    make column

The whole of CI (netlists, sequencer builds, synthesis check, `signoff run` on every configuration
in `signoff/`, the pytest tests and the open items) is run by

    .ci/run

It took 429 s on 8 cores in the run above, and it passes with an empty HOME.

Every bench of `signoff/zebcolumn.toml` is run once, without mismatch samples, at the crossings of
the supply and temperature ranges in `crossings/zebcolumn.toml` by

    make crossings

which is not part of CI and writes its table to `doc/crossings.rst`. `make crossings-table` writes
the table again from the runs left in `build/crossings`.

The runs behind the offset budget (about 2 minutes on 2 cores) and the mismatch records, which take
about 50 minutes on 2 cores and are kept outside CI, are made by

    make offset_budget
    make mismatch

## Tools

The project needs `signoff`, which judges every row of the specification from the benches. Its last
line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 with d_cosim,
xschem, Icarus Verilog, Yosys with read_slang, the sky130A PDK under PDK_ROOT, and Python 3 with the
packages in `requirements.txt`.

## Layout of the sources

| Path | Contents |
|---|---|
| `xschem/` | leaf cells pixel3t, column_load, sample_hold, pmos_follower, test_levels |
| `spice/` | readout_core and the zebcolumn slice |
| `rtl/` | the sequencer |
| `benches/` | one ngspice deck for each row, bench includes and sequencer wrappers |
| `zebcolumn/` | measurement scripts used by the benches, with tests in `tests/` |
| `signoff/` | configuration, the locked limits and the open items |
| `mismatch/` | decks and configuration of the offset budget and the mismatch records, and the record generator |
| `doc/` | the design review table, a note on each design failure met, the offset budget and the mismatch records |
