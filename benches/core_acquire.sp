* core_acquire: the readout core alone, each hold against its settled reference
.include $ROOT/build/xschem/pixel3t.spice
.include $ROOT/build/xschem/column_load.spice
.include $ROOT/build/xschem/reset_drain.spice
.include $ROOT/build/xschem/sample_hold.spice
.include $ROOT/build/xschem/pmos_follower.spice
.include $ROOT/spice/readout_core.spice
.include $ROOT/benches/include/column_bench.sp

* the core driven by the column's own parts: pixels, load and array, with the next stage as its load
.subckt acquire_column col shs shr ae_en ibias_n ibias_p ref_hi ref_lo vclamp out_sig out_rst next next_b flush vrd
+ vdd vss
xload col ibias_n vss vdd vss column_load
xdrain flush col vrd vdd vss reset_drain
xarray col vrd vss array_stub
xcore col shs shr ibias_p vss out_sig out_rst vdd vss readout_core
xnext_signal out_sig next next_b vdd vss next_stage
xnext_reset out_rst next next_b vdd vss next_stage
.ends

.include $ROOT/benches/include/acquire_lines.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(shs) v(shr) v(next) v(ae_en) v(col) v(rst0) v(rst1) v(rst2) v(rshs0) v(rshs1) v(rshs2) v(hold_a) v(hold_b) v(hold_c)
+ v(xdut.xcore.hold_s) v(xdut.xcore.hold_r) v(xref0.xcore.hold_s) v(xref1.xcore.hold_s) v(xref2.xcore.hold_s)
+ v(xhold_a.hold_r) v(xhold_b.hold_r) v(xhold_c.hold_r) v(diode0) v(diode1) v(diode2) v(rdiode0) v(rdiode1) v(rdiode2)
run
wrdata core_acquire.dat v(shs) v(shr) v(next) v(ae_en) v(col) v(rst0) v(rst1) v(rst2) v(rshs0) v(rshs1) v(rshs2) v(hold_a) v(hold_b) v(hold_c)
+ v(xdut.xcore.hold_s) v(xdut.xcore.hold_r) v(xref0.xcore.hold_s) v(xref1.xcore.hold_s) v(xref2.xcore.hold_s)
+ v(xhold_a.hold_r) v(xhold_b.hold_r) v(xhold_c.hold_r) v(diode0) v(diode1) v(diode2) v(rdiode0) v(rdiode1) v(rdiode2)
.endc
.end
