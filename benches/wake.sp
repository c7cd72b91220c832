* wake: first samples 2 us and 1 us after power-down release, against a column released 22 us before
.include $ROOT/spice/zebcolumn.spice
.include $ROOT/spice/readout_core.spice
.include $ROOT/benches/include/column_bench.sp
.include $ROOT/benches/include/sequencer_io.sp

* the three first signal samples open together; every line starts 1.04 us before them
* The reference wakes one clock cycle past 22 us, so the buffers' skew can't take it under the 22 us that
* the wake script asks of it.
.param tr=0.2n tcycle=20n
.param release_reference=60n opening={release_reference+22u+tcycle}
.param release_2us={opening-2u} release_1us={opening-1u}
.param tshr_open=2.62u tshs_open=1.04u read=0.1u
.csparam opening={opening}
.csparam release_2us={release_2us}
.csparam release_1us={release_1us}
.csparam ds_read={opening-tshs_open+tshr_open+read}

vdd vdd 0 {vdd}
vdd_dig vdd_dig 0 {vdd}
vlow low 0 0

* sequencers, one row each, 2 us hold
* Run is seen at the next clock edge. A long wake releases at that edge, the 1 us wake two cycles later.
.model sequencer_wake d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/wake.vvp"] delay=1p
vclk clk 0 pulse(0 {vdd} 0 {tr} {tr} 9.8n 20n)
vrst_n rst_n 0 pwl(0 0 50n 0 {50n+tr} {vdd})
vrun_2us run_2us 0 pwl(0 0 {release_2us-10n} 0 {release_2us-10n+tr} {vdd})
vrun_1us run_1us 0 pwl(0 0 {release_1us-2*tcycle-10n} 0 {release_1us-2*tcycle-10n+tr} {vdd})
vrun_reference run_reference 0 pwl(0 0 {release_reference-10n} 0 {release_reference-10n+tr} {vdd})
xclk clk d_clk control_input
xrst_n rst_n d_rst_n control_input
xrun_2us run_2us d_run_2us control_input
xrun_1us run_1us d_run_1us control_input
xrun_reference run_reference d_run_reference control_input
aseq [d_clk d_rst_n d_run_2us d_run_1us d_run_reference]
+ [d_pd_2us d_load_pd_2us d_sel_2us d_rst_2us d_flush_2us d_shs_2us d_shr_2us d_ae_en_2us
+  d_pd_1us d_load_pd_1us d_sel_1us d_rst_1us d_flush_1us d_shs_1us d_shr_1us d_ae_en_1us
+  d_pd_reference d_load_pd_reference d_sel_reference d_rst_reference d_flush_reference d_shs_reference d_shr_reference d_ae_en_reference] sequencer_wake
xbpd_2us d_pd_2us pd_2us vdd_dig 0 phase_buffer
xbload_pd_2us d_load_pd_2us load_pd_2us vdd_dig 0 phase_buffer
xbsel_2us d_sel_2us sel_2us vdd_dig 0 phase_buffer
xbrst_2us d_rst_2us line_rst_2us vdd_dig 0 phase_buffer
xbshs_2us d_shs_2us shs_2us vdd_dig 0 phase_buffer
xbshr_2us d_shr_2us shr_2us vdd_dig 0 phase_buffer
xbae_en_2us d_ae_en_2us ae_en_2us vdd_dig 0 phase_buffer
xbflush_2us d_flush_2us flush_2us vdd_dig 0 phase_buffer
xbpd_1us d_pd_1us pd_1us vdd_dig 0 phase_buffer
xbload_pd_1us d_load_pd_1us load_pd_1us vdd_dig 0 phase_buffer
xbsel_1us d_sel_1us sel_1us vdd_dig 0 phase_buffer
xbrst_1us d_rst_1us line_rst_1us vdd_dig 0 phase_buffer
xbshs_1us d_shs_1us shs_1us vdd_dig 0 phase_buffer
xbshr_1us d_shr_1us shr_1us vdd_dig 0 phase_buffer
xbae_en_1us d_ae_en_1us ae_en_1us vdd_dig 0 phase_buffer
xbflush_1us d_flush_1us flush_1us vdd_dig 0 phase_buffer
xbpd_reference d_pd_reference pd_reference vdd_dig 0 phase_buffer
xbload_pd_reference d_load_pd_reference load_pd_reference vdd_dig 0 phase_buffer
xbsel_reference d_sel_reference sel_reference vdd_dig 0 phase_buffer
xbrst_reference d_rst_reference line_rst_reference vdd_dig 0 phase_buffer
xbshs_reference d_shs_reference shs_reference vdd_dig 0 phase_buffer
xbshr_reference d_shr_reference shr_reference vdd_dig 0 phase_buffer
xbae_en_reference d_ae_en_reference ae_en_reference vdd_dig 0 phase_buffer
xbflush_reference d_flush_reference flush_reference vdd_dig 0 phase_buffer

* first reset of the three pixels, together and unmeasured, in power-down
* Every photodiode starts below its reset level, so this reset at the run's own corner sets it.
.param dark_start={vdd-0.6}
vfirst_reset first_reset_in 0 pwl(0 0 0.1u 0 {0.1u+tr} {vdd} 0.6u {vdd} {0.6u+tr} 0)
xbfirst_reset first_reset_in 0 0 vdd_dig vdd_dig first_reset sky130_fd_sc_hd__buf_2
xorrst_2us line_rst_2us first_reset 0 0 vdd_dig vdd_dig rst_2us sky130_fd_sc_hd__or2_1
xorrst_1us line_rst_1us first_reset 0 0 vdd_dig vdd_dig rst_1us sky130_fd_sc_hd__or2_1
xorrst_reference line_rst_reference first_reset 0 0 vdd_dig vdd_dig rst_reference sky130_fd_sc_hd__or2_1

* next stage open through the first line
xbnext low 0 0 vdd_dig vdd_dig next sky130_fd_sc_hd__buf_2
xbnext_b next 0 0 vdd_dig vdd_dig next_b sky130_fd_sc_hd__inv_2

* clamp level of the array, powered down with the 2 us column
xclamp vclamp pd_2us vdd 0 array_clamp

* test references, unused in normal lines
vref_hi ref_hi 0 0.7
vref_lo ref_lo 0 0.5

* bench bias legs, on through power-down, so each pin returns from its rail at release
xbias_legs_2us ibias_n_2us ibias_p_2us vdd vdd 0 bias_legs
xbias_legs_1us ibias_n_1us ibias_p_1us vdd vdd 0 bias_legs
xbias_legs_reference ibias_n_reference ibias_p_reference vdd vdd 0 bias_legs

* three dark pixels with the same history, one a column
xpixel_2us diode_2us rst_2us sel_2us col_2us vrd_2us vdd 0 pixel3t
xpixel_1us diode_1us rst_1us sel_1us col_1us vrd_1us vdd 0 pixel3t
xpixel_reference diode_reference rst_reference sel_reference col_reference vrd_reference vdd 0 pixel3t
xdiode_2us diode_2us 0 photodiode
xdiode_1us diode_1us 0 photodiode
xdiode_reference diode_reference 0 photodiode

* columns
xcolumn_2us col_2us shs_2us shr_2us pd_2us load_pd_2us low ae_en_2us low low low low low low low low
+ ibias_n_2us ibias_p_2us ref_hi ref_lo vclamp out_sig_2us out_rst_2us next next_b flush_2us vrd_2us vdd 0 column_bench
xcolumn_1us col_1us shs_1us shr_1us pd_1us load_pd_1us low ae_en_1us low low low low low low low low
+ ibias_n_1us ibias_p_1us ref_hi ref_lo vclamp out_sig_1us out_rst_1us next next_b flush_1us vrd_1us vdd 0 column_bench
xcolumn_reference col_reference shs_reference shr_reference pd_reference load_pd_reference low ae_en_reference low low low low low low low low
+ ibias_n_reference ibias_p_reference ref_hi ref_lo vclamp out_sig_reference out_rst_reference next next_b flush_reference vrd_reference vdd 0 column_bench

.ic v(diode_2us)={dark_start} v(diode_1us)={dark_start} v(diode_reference)={dark_start}
.tran 1n {opening-tshs_open+tshr_open+0.2u}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(pd_2us) v(pd_1us) v(pd_reference) v(shs_2us) v(shs_1us) v(shs_reference)
+ v(out_sig_2us) v(out_sig_1us) v(out_sig_reference) v(out_rst_2us) v(out_rst_1us) v(out_rst_reference)
+ v(ibias_n_2us) v(ibias_n_1us) v(ibias_n_reference) v(ibias_p_2us) v(ibias_p_1us) v(ibias_p_reference)
run
wrdata wake.dat v(pd_2us) v(pd_1us) v(pd_reference) v(shs_2us) v(shs_1us) v(shs_reference)
+ v(out_sig_2us) v(out_sig_1us) v(out_sig_reference) v(ibias_n_2us) v(ibias_p_2us)

* bias nodes against the reference, 2 us wake
let bias_n = 1e3*(v(ibias_n_2us) - v(ibias_n_reference))
let bias_p = 1e3*(v(ibias_p_2us) - v(ibias_p_reference))
let at = release_2us + 0.5u
meas tran bias_n_mv_2us_at_0p5 find bias_n at=$&at
meas tran bias_p_mv_2us_at_0p5 find bias_p at=$&at
let at = release_2us + 1.0u
meas tran bias_n_mv_2us_at_1p0 find bias_n at=$&at
meas tran bias_p_mv_2us_at_1p0 find bias_p at=$&at
let at = release_2us + 1.5u
meas tran bias_n_mv_2us_at_1p5 find bias_n at=$&at
meas tran bias_p_mv_2us_at_1p5 find bias_p at=$&at
meas tran bias_n_mv_2us_at_opening find bias_n at=$&opening
meas tran bias_p_mv_2us_at_opening find bias_p at=$&opening

* bias nodes against the reference, 1 us wake
let bias_n = 1e3*(v(ibias_n_1us) - v(ibias_n_reference))
let bias_p = 1e3*(v(ibias_p_1us) - v(ibias_p_reference))
let at = release_1us + 0.5u
meas tran bias_n_mv_1us_at_0p5 find bias_n at=$&at
meas tran bias_p_mv_1us_at_0p5 find bias_p at=$&at
let at = release_1us + 1.0u
meas tran bias_n_mv_1us_at_1p0 find bias_n at=$&at
meas tran bias_p_mv_1us_at_1p0 find bias_p at=$&at
let at = release_1us + 1.5u
meas tran bias_n_mv_1us_at_1p5 find bias_n at=$&at
meas tran bias_p_mv_1us_at_1p5 find bias_p at=$&at
meas tran bias_n_mv_1us_at_opening find bias_n at=$&opening
meas tran bias_p_mv_1us_at_opening find bias_p at=$&opening

* double-sampled output of the first line against the reference
let reference = v(out_rst_reference) - v(out_sig_reference)
let ds_2us = 1e3*(v(out_rst_2us) - v(out_sig_2us) - reference)
let ds_1us = 1e3*(v(out_rst_1us) - v(out_sig_1us) - reference)
meas tran ds_error_mv find ds_2us at=$&ds_read
meas tran ds_error_1us_mv find ds_1us at=$&ds_read
.endc
.end
