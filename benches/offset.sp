* offset: double-sampled output of a dark pixel, one mismatch sample a run
.include $ROOT/spice/zebcolumn.spice
.include $ROOT/spice/readout_core.spice
.include $ROOT/benches/include/column_bench.sp

* line timing
.param t0=0.1u tr=0.2n
.param tshs=40n tshs_open=1.04u trst=1.08u trst_end=1.58u tshr=1.62u tshr_open=2.62u
.param tflush=0.1u tae={trst+tflush+40n} tae_end={tshr_open+20n}
.param t1={t0+tshr_open} tread={t1+tshr_open+100n}
* Every photodiode starts below its reset level, so an unmeasured reset at the run's own corner sets it.
.param dark_start={vdd-0.6}
.csparam offset_read={tread}

vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd}
vlow low 0 0

* phases: two lines of one row, which stays selected as in a one-row array
* The first line's hold is left out, since nothing held in it reaches the second line's samples.
vsel sel_in 0 pwl(0 0 {t0} 0 {t0+tr} {vdd})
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
xbsel sel_in 0 0 vdd_dig vdd_dig sel sky130_fd_sc_hd__buf_2
xbrst rst_in 0 0 vdd_dig vdd_dig rst sky130_fd_sc_hd__buf_2
xbae_en ae_en_in 0 0 vdd_dig vdd_dig ae_en sky130_fd_sc_hd__buf_2
xbflush flush_in 0 0 vdd_dig vdd_dig flush sky130_fd_sc_hd__buf_2
xbshs shs_in 0 0 vdd_dig vdd_dig shs sky130_fd_sc_hd__buf_2
xbshr shr_in 0 0 vdd_dig vdd_dig shr sky130_fd_sc_hd__buf_2

* next stage open throughout
xbnext_b low 0 0 vdd_dig vdd_dig next_b sky130_fd_sc_hd__inv_2

* dark pixel and column
xpix diode rst sel col vrd vdd 0 pixel3t
xdiode diode 0 photodiode
xbias_legs ibias_n ibias_p vdd vdd 0 bias_legs
xdut col shs shr low low low ae_en low low low low low low low low
+ ibias_n ibias_p ref_hi ref_lo vclamp out_sig out_rst low next_b flush vrd vdd 0 column_bench
* clamp level of the array
xclamp vclamp 0 vdd 0 array_clamp

vref_hi ref_hi 0 0.7
vref_lo ref_lo 0 0.5

.ic v(diode)={dark_start}
.tran 1n {tread+20n}

.control
set num_threads=1
save v(out_sig) v(out_rst)
run

* meas prints name = value, which would read as a figure, so its lines go to /dev/null
meas tran reset_output find v(out_rst) at=$&offset_read > /dev/null
meas tran signal_output find v(out_sig) at=$&offset_read > /dev/null
let offset_mv = 1e3*(reset_output-signal_output)
print offset_mv
.endc
.end
