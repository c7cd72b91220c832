* operating_point: gm/id and mismatch draw of the read-path devices at the dark level of the offset bench
.include $ROOT/spice/zebcolumn.spice
.include $ROOT/spice/readout_core.spice
.include $ROOT/benches/include/column_bench.sp
.include $ROOT/mismatch/dark_line.sp

.control
set num_threads=1
save v(out_sig) v(out_rst) v(xdut.xslice.xcore.hold_s) v(xdut.xslice.xcore.hold_r)
+ @m.xdut.xslice.xcore.xfollower_signal.xfollower.msky130_fd_pr__pfet_01v8_lvt[gm]
+ @m.xdut.xslice.xcore.xfollower_signal.xfollower.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xslice.xcore.xfollower_reset.xfollower.msky130_fd_pr__pfet_01v8_lvt[gm]
+ @m.xdut.xslice.xcore.xfollower_reset.xfollower.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xslice.xcore.xfollower_signal.xsource1.msky130_fd_pr__pfet_01v8[gm]
+ @m.xdut.xslice.xcore.xfollower_signal.xsource1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xslice.xcore.xfollower_signal.xsource1.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xslice.xcore.xfollower_signal.xsource1.msky130_fd_pr__pfet_01v8[vds]
+ @m.xdut.xslice.xcore.xfollower_reset.xsource1.msky130_fd_pr__pfet_01v8[gm]
+ @m.xdut.xslice.xcore.xfollower_reset.xsource1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xslice.xcore.xsample_signal.xpassn.msky130_fd_pr__nfet_01v8[vgs]
+ @m.xdut.xslice.xcore.xsample_signal.xpassn.msky130_fd_pr__nfet_01v8[vth]
+ @m.xdut.xslice.xcore.xsample_signal.xpassp.msky130_fd_pr__pfet_01v8[vgs]
+ @m.xdut.xslice.xcore.xsample_signal.xpassp.msky130_fd_pr__pfet_01v8[vth]
run

* read-path devices at the dark level, after the second line
meas tran follower_gm find @m.xdut.xslice.xcore.xfollower_signal.xfollower.msky130_fd_pr__pfet_01v8_lvt[gm] at=$&offset_read > /dev/null
meas tran follower_id find @m.xdut.xslice.xcore.xfollower_signal.xfollower.msky130_fd_pr__pfet_01v8_lvt[id] at=$&offset_read > /dev/null
meas tran follower_reset_gm find @m.xdut.xslice.xcore.xfollower_reset.xfollower.msky130_fd_pr__pfet_01v8_lvt[gm] at=$&offset_read > /dev/null
meas tran follower_reset_id find @m.xdut.xslice.xcore.xfollower_reset.xfollower.msky130_fd_pr__pfet_01v8_lvt[id] at=$&offset_read > /dev/null
meas tran source_gm find @m.xdut.xslice.xcore.xfollower_signal.xsource1.msky130_fd_pr__pfet_01v8[gm] at=$&offset_read > /dev/null
meas tran source_id find @m.xdut.xslice.xcore.xfollower_signal.xsource1.msky130_fd_pr__pfet_01v8[id] at=$&offset_read > /dev/null
meas tran source_vdsat find @m.xdut.xslice.xcore.xfollower_signal.xsource1.msky130_fd_pr__pfet_01v8[vdsat] at=$&offset_read > /dev/null
meas tran source_vds find @m.xdut.xslice.xcore.xfollower_signal.xsource1.msky130_fd_pr__pfet_01v8[vds] at=$&offset_read > /dev/null
meas tran source_reset_gm find @m.xdut.xslice.xcore.xfollower_reset.xsource1.msky130_fd_pr__pfet_01v8[gm] at=$&offset_read > /dev/null
meas tran source_reset_id find @m.xdut.xslice.xcore.xfollower_reset.xsource1.msky130_fd_pr__pfet_01v8[id] at=$&offset_read > /dev/null
meas tran hold_signal_v find v(xdut.xslice.xcore.hold_s) at=$&offset_read > /dev/null
meas tran hold_reset_v find v(xdut.xslice.xcore.hold_r) at=$&offset_read > /dev/null
meas tran out_signal_v find v(out_sig) at=$&offset_read > /dev/null
meas tran out_reset_v find v(out_rst) at=$&offset_read > /dev/null
meas tran switch_n_vgs find @m.xdut.xslice.xcore.xsample_signal.xpassn.msky130_fd_pr__nfet_01v8[vgs] at=$&shs_closed > /dev/null
meas tran switch_n_vth find @m.xdut.xslice.xcore.xsample_signal.xpassn.msky130_fd_pr__nfet_01v8[vth] at=$&shs_closed > /dev/null
meas tran switch_p_vgs find @m.xdut.xslice.xcore.xsample_signal.xpassp.msky130_fd_pr__pfet_01v8[vgs] at=$&shs_closed > /dev/null
meas tran switch_p_vth find @m.xdut.xslice.xcore.xsample_signal.xpassp.msky130_fd_pr__pfet_01v8[vth] at=$&shs_closed > /dev/null
let follower_gm_id = follower_gm/abs(follower_id)
let follower_reset_gm_id = follower_reset_gm/abs(follower_reset_id)
let source_gm_id = source_gm/abs(source_id)
let source_reset_gm_id = source_reset_gm/abs(source_reset_id)
let follower_ua = 1e6*abs(follower_id)
let source_ua = 1e6*abs(source_id)
let source_vdsat_v = abs(source_vdsat)
let source_vsd_v = abs(source_vds)
let offset_mv = 1e3*(out_reset_v-out_signal_v)
print follower_gm_id follower_reset_gm_id source_gm_id source_reset_gm_id follower_ua source_ua
print source_vdsat_v source_vsd_v hold_signal_v hold_reset_v out_signal_v out_reset_v offset_mv
print switch_n_vgs switch_n_vth switch_p_vgs switch_p_vth

* threshold shift of each device in mV, which at tt is its mismatch draw
let delvto_follower_signal = 1e3*@m.xdut.xslice.xcore.xfollower_signal.xfollower.msky130_fd_pr__pfet_01v8_lvt[delvto]
let delvto_follower_reset = 1e3*@m.xdut.xslice.xcore.xfollower_reset.xfollower.msky130_fd_pr__pfet_01v8_lvt[delvto]
let delvto_source1_signal = 1e3*@m.xdut.xslice.xcore.xfollower_signal.xsource1.msky130_fd_pr__pfet_01v8[delvto]
let delvto_source2_signal = 1e3*@m.xdut.xslice.xcore.xfollower_signal.xsource2.msky130_fd_pr__pfet_01v8[delvto]
let delvto_source1_reset = 1e3*@m.xdut.xslice.xcore.xfollower_reset.xsource1.msky130_fd_pr__pfet_01v8[delvto]
let delvto_source2_reset = 1e3*@m.xdut.xslice.xcore.xfollower_reset.xsource2.msky130_fd_pr__pfet_01v8[delvto]
let delvto_switch_n_signal = 1e3*@m.xdut.xslice.xcore.xsample_signal.xpassn.msky130_fd_pr__nfet_01v8[delvto]
let delvto_switch_n_reset = 1e3*@m.xdut.xslice.xcore.xsample_reset.xpassn.msky130_fd_pr__nfet_01v8[delvto]
let delvto_switch_p_signal = 1e3*@m.xdut.xslice.xcore.xsample_signal.xpassp.msky130_fd_pr__pfet_01v8[delvto]
let delvto_switch_p_reset = 1e3*@m.xdut.xslice.xcore.xsample_reset.xpassp.msky130_fd_pr__pfet_01v8[delvto]
print delvto_follower_signal delvto_follower_reset delvto_source1_signal delvto_source2_signal delvto_source1_reset
print delvto_source2_reset delvto_switch_n_signal delvto_switch_n_reset delvto_switch_p_signal delvto_switch_p_reset
.endc
.end
