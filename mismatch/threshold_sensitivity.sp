* threshold_sensitivity: output offset per volt of threshold shift of each read-path device, dark line of the offset bench
.include $ROOT/spice/zebcolumn.spice
.include $ROOT/spice/readout_core.spice
.include $ROOT/benches/include/column_bench.sp
.include $ROOT/mismatch/dark_line.sp

.control
set num_threads=1
save v(out_sig) v(out_rst)
run
meas tran nominal_reset find v(out_rst) at=$&offset_read > /dev/null
meas tran nominal_signal find v(out_sig) at=$&offset_read > /dev/null
let offset_mv = 1e3*(nominal_reset-nominal_signal)
print offset_mv
set nominal_offset = $&offset_mv

* threshold sensitivity
* Each device's delvto is moved by 10 mV in turn and the whole line is run again. Vectors do not
* outlive a run, so the loop keeps its state in variables, and noglob keeps the brackets of the names.
set noglob
set step = 10e-3
set names = ( follower_signal follower_reset source_signal source_reset switch_n_signal switch_n_reset switch_p_signal switch_p_reset inverter_n_signal inverter_n_reset inverter_p_signal inverter_p_reset )
set paths = (
+ "@m.xdut.xslice.xcore.xfollower_signal.xfollower.msky130_fd_pr__pfet_01v8_lvt[delvto]"
+ "@m.xdut.xslice.xcore.xfollower_reset.xfollower.msky130_fd_pr__pfet_01v8_lvt[delvto]"
+ "@m.xdut.xslice.xcore.xfollower_signal.xsource1.msky130_fd_pr__pfet_01v8[delvto]"
+ "@m.xdut.xslice.xcore.xfollower_reset.xsource1.msky130_fd_pr__pfet_01v8[delvto]"
+ "@m.xdut.xslice.xcore.xsample_signal.xpassn.msky130_fd_pr__nfet_01v8[delvto]"
+ "@m.xdut.xslice.xcore.xsample_reset.xpassn.msky130_fd_pr__nfet_01v8[delvto]"
+ "@m.xdut.xslice.xcore.xsample_signal.xpassp.msky130_fd_pr__pfet_01v8[delvto]"
+ "@m.xdut.xslice.xcore.xsample_reset.xpassp.msky130_fd_pr__pfet_01v8[delvto]"
+ "@m.xdut.xslice.xcore.xsample_signal.xinvn.msky130_fd_pr__nfet_01v8[delvto]"
+ "@m.xdut.xslice.xcore.xsample_reset.xinvn.msky130_fd_pr__nfet_01v8[delvto]"
+ "@m.xdut.xslice.xcore.xsample_signal.xinvp.msky130_fd_pr__pfet_01v8[delvto]"
+ "@m.xdut.xslice.xcore.xsample_reset.xinvp.msky130_fd_pr__pfet_01v8[delvto]" )
set count = 1
foreach name $names
  set parameter = $paths[$count]
  let original = $parameter
  set original_value = $&original
  alter $parameter = $original_value + $step
  run
  meas tran moved_reset find v(out_rst) at=$&offset_read > /dev/null
  meas tran moved_signal find v(out_sig) at=$&offset_read > /dev/null
  let sensitivity = (1e3*(moved_reset-moved_signal) - $nominal_offset)/($step*1e3)
  echo "sensitivity_$name = $&sensitivity"
  alter $parameter = $original_value
  let next = $count + 1
  set count = $&next
end
.endc
.end
