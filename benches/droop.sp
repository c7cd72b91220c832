* droop: both holds over a 20 us hold after a 250 mV line
.include $ROOT/spice/zebcolumn.spice
.include $ROOT/spice/readout_core.spice
.include $ROOT/benches/include/column_bench.sp

* line timing
.param tl=4.62u t0=0.1u tr=0.2n
.param tshs=40n tshs_open=1.04u trst=1.08u trst_end=1.58u tshr=1.62u tshr_open=2.62u tnext=0.2u
.param tflush=0.1u tae={trst+tflush+40n} tae_end={tshr_open+20n}
.param iphoto=2.2n texpose=5.5u thold=20u
* Every photodiode starts below its reset level, so an unmeasured reset at the run's own corner sets it.
.param dark_start={vdd-0.6}
.param tphoto={t0+trst_end+0.1u} t1={tphoto+texpose+0.2u}
.param tstart={t1+tshr_open+0.1u} tstop={tstart+thold}
.csparam droop_start={tstart}
.csparam droop_stop={tstop}

vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd}
vlow low 0 0

* phases: a line that resets the pixel, then the measured line
vsel sel_in 0 pwl(0 0 {t0} 0 {t0+tr} {vdd} {t0+tl} {vdd} {t0+tl+tr} 0
+ {t1} 0 {t1+tr} {vdd})
vrst rst_in 0 pwl(0 0 {t0+trst} 0 {t0+trst+tr} {vdd} {t0+trst_end} {vdd} {t0+trst_end+tr} 0
+ {t1+trst} 0 {t1+trst+tr} {vdd} {t1+trst_end} {vdd} {t1+trst_end+tr} 0)
vflush flush_in 0 pwl(0 0 {t0+trst} 0 {t0+trst+tr} {vdd} {t0+trst+tflush} {vdd} {t0+trst+tflush+tr} 0
+ {t1+trst} 0 {t1+trst+tr} {vdd} {t1+trst+tflush} {vdd} {t1+trst+tflush+tr} 0)
vae_en ae_en_in 0 pwl(0 0 {t0+tae} 0 {t0+tae+tr} {vdd} {t0+tae_end} {vdd} {t0+tae_end+tr} 0
+ {t1+tae} 0 {t1+tae+tr} {vdd} {t1+tae_end} {vdd} {t1+tae_end+tr} 0)
vshs shs_in 0 pwl(0 0 {t0+tshs} 0 {t0+tshs+tr} {vdd} {t0+tshs_open} {vdd} {t0+tshs_open+tr} 0
+ {t1+tshs} 0 {t1+tshs+tr} {vdd} {t1+tshs_open} {vdd} {t1+tshs_open+tr} 0)
vshr shr_in 0 pwl(0 0 {t0+tshr} 0 {t0+tshr+tr} {vdd} {t0+tshr_open} {vdd} {t0+tshr_open+tr} 0
+ {t1+tshr} 0 {t1+tshr+tr} {vdd} {t1+tshr_open} {vdd} {t1+tshr_open+tr} 0)
vnext next_in 0 pwl(0 0 {t0+tshr_open+tnext} 0 {t0+tshr_open+tnext+tr} {vdd} {t0+tshr_open+tnext+1.6u} {vdd}
+ {t0+tshr_open+tnext+1.6u+tr} 0 {t1+tshr_open+tnext} 0 {t1+tshr_open+tnext+tr} {vdd}
+ {t1+tshr_open+tnext+1.6u} {vdd} {t1+tshr_open+tnext+1.6u+tr} 0)
xbsel sel_in 0 0 vdd_dig vdd_dig sel sky130_fd_sc_hd__buf_2
xbrst rst_in 0 0 vdd_dig vdd_dig rst sky130_fd_sc_hd__buf_2
xbae_en ae_en_in 0 0 vdd_dig vdd_dig ae_en sky130_fd_sc_hd__buf_2
xbflush flush_in 0 0 vdd_dig vdd_dig flush sky130_fd_sc_hd__buf_2
xbshs shs_in 0 0 vdd_dig vdd_dig shs sky130_fd_sc_hd__buf_2
xbshr shr_in 0 0 vdd_dig vdd_dig shr sky130_fd_sc_hd__buf_2
xbnext next_in 0 0 vdd_dig vdd_dig next sky130_fd_sc_hd__buf_2
xbnext_b next 0 0 vdd_dig vdd_dig next_b sky130_fd_sc_hd__inv_2

* pixel exposed between its lines, deselected before the measured line
xpix diode rst sel col vrd vdd 0 pixel3t
xdiode diode 0 photodiode
iphoto diode 0 pwl(0 0 {tphoto} 0 {tphoto+10n} {iphoto} {tphoto+texpose} {iphoto} {tphoto+texpose+10n} 0)

* column
xbias_legs ibias_n ibias_p vdd vdd 0 bias_legs
xdut col shs shr low low low ae_en low low low low low low low low
+ ibias_n ibias_p ref_hi ref_lo vclamp out_sig out_rst next next_b flush vrd vdd 0 column_bench
* clamp level of the array
xclamp vclamp 0 vdd 0 array_clamp

vref_hi ref_hi 0 0.7
vref_lo ref_lo 0 0.5

.ic v(diode)={dark_start}
.tran 1n {tstop+20n}

* At reltol=1e-4 the trapezoidal steps leave up to 0.15 mV of false charge on a hold when the next stage
* closes, so this bench integrates more tightly.
.option method=gear reltol=1e-5

.control
set num_threads=1
save v(xdut.xslice.xcore.hold_s) v(xdut.xslice.xcore.hold_r)
run

* meas prints name = value, which would read as a figure, so its lines go to /dev/null
meas tran signal_start find v(xdut.xslice.xcore.hold_s) at=$&droop_start > /dev/null
meas tran signal_stop find v(xdut.xslice.xcore.hold_s) at=$&droop_stop > /dev/null
meas tran reset_start find v(xdut.xslice.xcore.hold_r) at=$&droop_start > /dev/null
meas tran reset_stop find v(xdut.xslice.xcore.hold_r) at=$&droop_stop > /dev/null
let droop_signal_mv = 1e3*abs(signal_stop-signal_start)
let droop_reset_mv = 1e3*abs(reset_stop-reset_start)
let droop_mv = max(droop_signal_mv, droop_reset_mv)

* hold current with the hold capacitance taken as its nominal 1 pF
let hold_current_pa = 1e12*(1p*1e-3*droop_mv/(droop_stop-droop_start))
print droop_mv
print droop_signal_mv
print droop_reset_mv
print hold_current_pa
.endc
.end
