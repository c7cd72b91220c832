* acquire: each hold against its settled reference, worst steps between lines
.include $ROOT/spice/zebcolumn.spice
.include $ROOT/spice/readout_core.spice
.include $ROOT/benches/include/column_bench.sp

* the column under test, a whole slice
.subckt acquire_column col shs shr ae_en ibias_n ibias_p ref_hi ref_lo vclamp out_sig out_rst next next_b flush vrd
+ vdd vss
xcolumn col shs shr vss vss vss ae_en vss vss vss vss vss vss vss vss
+ ibias_n ibias_p ref_hi ref_lo vclamp out_sig out_rst next next_b flush vrd vdd vss column_bench
.ends

.include $ROOT/benches/include/acquire_lines.sp

* clamp level of the array
xclamp vclamp 0 vdd 0 array_clamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(shs) v(shr) v(next) v(ae_en) v(rst0) v(rst1) v(rst2) v(rshs0) v(rshs1) v(rshs2) v(hold_a) v(hold_b) v(hold_c)
+ v(xdut.xcolumn.xslice.xcore.hold_s) v(xdut.xcolumn.xslice.xcore.hold_r) v(xref0.xcolumn.xslice.xcore.hold_s) v(xref1.xcolumn.xslice.xcore.hold_s) v(xref2.xcolumn.xslice.xcore.hold_s)
+ v(xhold_a.hold_r) v(xhold_b.hold_r) v(xhold_c.hold_r)
+ v(diode0) v(diode1) v(diode2) v(rdiode0) v(rdiode1) v(rdiode2) v(col) v(rcol0) v(rcol1) v(rcol2)
run
wrdata acquire.dat v(shs) v(shr) v(next) v(ae_en) v(rst0) v(rst1) v(rst2) v(rshs0) v(rshs1) v(rshs2) v(hold_a) v(hold_b) v(hold_c)
+ v(xdut.xcolumn.xslice.xcore.hold_s) v(xdut.xcolumn.xslice.xcore.hold_r) v(xref0.xcolumn.xslice.xcore.hold_s) v(xref1.xcolumn.xslice.xcore.hold_s) v(xref2.xcolumn.xslice.xcore.hold_s)
+ v(xhold_a.hold_r) v(xhold_b.hold_r) v(xhold_c.hold_r)
+ v(diode0) v(diode1) v(diode2) v(rdiode0) v(rdiode1) v(rdiode2) v(col) v(rcol0) v(rcol1) v(rcol2)

* lowest column level at the measured signal samples, lines 3 to 5
let opening = t0 + 3*tl + tshs_open
meas tran col_min_v find v(col) at=$&opening > /dev/null
let line = 4
while line < 6
  let opening = t0 + line*tl + tshs_open
  meas tran col_v find v(col) at=$&opening > /dev/null
  if col_v < col_min_v
    let col_min_v = col_v
  end
  let line = line + 1
end
print col_min_v
.endc
.end
