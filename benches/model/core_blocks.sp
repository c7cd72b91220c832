* model block runs: readout core transfer, hold capacitance, switch time constant, pedestal and leakage
.include benches/include/column_bench.sp

.param push=0.5u bias_step=0.2u
.param offset=0.1 level=0.5 step=20m tstep=0.3u topen=1u tleak=10u tr=0.2n
.csparam sweep_stop={vdd-0.2}
.csparam tstep={tstep}
.csparam topen={topen}
.csparam tleak={tleak}
.csparam step={step}
.csparam offset={offset}
.csparam push={push}
.csparam bias_step={bias_step}
.csparam before={topen-10n}
.csparam after={topen+0.3u}
.csparam leak_start={topen+1u}
.csparam leak_stop={topen+1u+tleak}
.csparam charge_start={tstep-50n}
.csparam charge_stop={tstep+0.45u}

vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd}
vlow low 0 0

* both switches closed, for the followers' transfer, output conductance and source transconductance
vsweep sweep 0 0.5
vdd_transfer vdd_transfer 0 {vdd}
ibias_transfer ibias_transfer 0 4u
ipush_signal 0 transfer_signal 0
ipush_reset 0 transfer_reset 0
xtransfer sweep vdd_dig vdd_dig ibias_transfer low transfer_signal transfer_reset vdd_transfer 0 readout_core

* one core a hold, one with both open; each column source steps once, the holds open, and the column
* then moves by the offset, as the reset level follows a signal sample
vcol_signal col_signal 0 dc {level} ac 1 pwl(0 {level} {tstep} {level} {tstep+2n} {level+step}
+ {topen+0.5u} {level+step} {topen+0.5u+2n} {level+step+offset})
vcol_reset col_reset 0 dc {level} ac 1 pwl(0 {level} {tstep} {level} {tstep+2n} {level+step}
+ {topen+0.5u} {level+step} {topen+0.5u+2n} {level+step+offset})
vcol_open col_open 0 dc {level} pwl(0 {level} {tstep} {level} {tstep+2n} {level+step}
+ {topen+0.5u} {level+step} {topen+0.5u+2n} {level+step+offset})
vclose close_in 0 pwl(0 {vdd} {topen} {vdd} {topen+tr} 0)
xbclose close_in 0 0 vdd_dig vdd_dig close sky130_fd_sc_hd__buf_2
ibias_signal ibias_signal 0 4u
ibias_reset ibias_reset 0 4u
ibias_open ibias_open 0 4u
xsignal col_signal close low ibias_signal low signal_out_sig signal_out_rst vdd 0 readout_core
xreset col_reset low close ibias_reset low reset_out_sig reset_out_rst vdd 0 readout_core
xopen col_open low low ibias_open low open_out_sig open_out_rst vdd 0 readout_core

* next stage closed, the followers' sampling load
vnext_level next_level 0 dc {level} pwl(0 {level} {tstep} {level} {tstep+2n} {level+step})
xnext next_level vdd_dig low vdd 0 next_stage

* The leakage reading is a few microvolts at the hot corner, so the transient integrates tightly.
.option method=gear reltol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* follower transfer
dc vsweep 0.05 $&sweep_stop 0.005
wrdata follower_transfer.dat v(transfer_signal) v(transfer_reset) i(vdd_transfer) v(ibias_transfer)
alter ipush_signal dc = $&push
alter ipush_reset dc = $&push
dc vsweep 0.05 $&sweep_stop 0.005
wrdata follower_push.dat v(transfer_signal) v(transfer_reset) i(vdd_transfer) v(ibias_transfer)
alter ipush_signal dc = 0
alter ipush_reset dc = 0
alter ibias_transfer dc = 4.2u
dc vsweep 0.05 $&sweep_stop 0.005
wrdata follower_bias_step.dat v(transfer_signal) v(transfer_reset) i(vdd_transfer) v(ibias_transfer)
alter ibias_transfer dc = 4u
echo block follower_push 0 $&push
echo block follower_bias_step 0 $&bias_step

echo block column_step 0 $&step
echo block leak_time 0 $&tleak
echo block leak_offset 0 $&offset

foreach level @LEVELS@
  alterparam level=$level
  reset

  * hold time constant, from the phase at 10 MHz
  ac lin 1 10meg 10meg
  let tau_signal = real(-tan(ph(v(xsignal.hold_s))) / (2*pi*10e6))
  let tau_reset = real(-tan(ph(v(xreset.hold_r))) / (2*pi*10e6))
  echo block tau_signal $level $&tau_signal
  echo block tau_reset $level $&tau_reset

  * charge for the column step, pedestal and leakage
  tran 1n $&leak_stop
  meas tran charge_signal integ i(vcol_signal) from=$&charge_start to=$&charge_stop
  meas tran charge_reset integ i(vcol_reset) from=$&charge_start to=$&charge_stop
  meas tran charge_open integ i(vcol_open) from=$&charge_start to=$&charge_stop
  meas tran charge_next integ i(vnext_level) from=$&charge_start to=$&charge_stop
  meas tran signal_before find v(xsignal.hold_s) at=$&before
  meas tran signal_after find v(xsignal.hold_s) at=$&after
  meas tran signal_leak_start find v(xsignal.hold_s) at=$&leak_start
  meas tran signal_leak_stop find v(xsignal.hold_s) at=$&leak_stop
  meas tran reset_before find v(xreset.hold_r) at=$&before
  meas tran reset_after find v(xreset.hold_r) at=$&after
  meas tran reset_leak_start find v(xreset.hold_r) at=$&leak_start
  meas tran reset_leak_stop find v(xreset.hold_r) at=$&leak_stop
  let held_level = $level + step
  let pedestal_signal = signal_after - signal_before
  let pedestal_reset = reset_after - reset_before
  let drift_signal = signal_leak_stop - signal_leak_start
  let drift_reset = reset_leak_stop - reset_leak_start
  echo block charge_signal $&held_level $&charge_signal
  echo block charge_reset $&held_level $&charge_reset
  echo block charge_open $&held_level $&charge_open
  echo block charge_next $&held_level $&charge_next
  echo block pedestal_signal $&held_level $&pedestal_signal
  echo block pedestal_reset $&held_level $&pedestal_reset
  echo block drift_signal $&held_level $&drift_signal
  echo block drift_reset $&held_level $&drift_reset
end
quit
.endc
.end
