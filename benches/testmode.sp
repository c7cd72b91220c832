* testmode: eight test lines from the string, then a normal line against a column that never left normal mode
.include $ROOT/spice/zebcolumn.spice
.include $ROOT/spice/readout_core.spice
.include $ROOT/benches/include/column_bench.sp
.include $ROOT/benches/include/sequencer_io.sp
.include $ROOT/benches/include/test_references.sp

* run is seen at the 0.52 us clock edge and the test lines start 48 cycles later; test_mode falls in the
* last of them, so the normal line starts after a 0.96 us wake and its shs opens 2 us after load_pd falls
.param tl=4.62u t0=1.48u tr=0.2n
.param tshs_open=1.04u tshr_open=2.62u
.param ttest_end={t0+7*tl+2u} tnormal={t0+8*tl+0.96u}
.csparam test_lines_end={t0+8*tl}
.csparam exit_read={tnormal+tshr_open+0.1u}
.csparam range_read={tnormal+tshr_open-20n}

vdd vdd 0 {vdd}
vdd_dig vdd_dig 0 {vdd}
vlow low 0 0

* two sequencers, 2 us hold; the reference's 22 us wake ends at the dut's normal line
.model sequencer_testmode d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/testmode.vvp"] delay=1p
vclk clk 0 pulse(0 {vdd} 0 {tr} {tr} 9.8n 20n)
vrst_n rst_n 0 pwl(0 0 100n 0 {100n+tr} {vdd})
vrun run 0 pwl(0 0 510n 0 {510n+tr} {vdd})
vtest_mode test_mode 0 pwl(0 {vdd} {ttest_end} {vdd} {ttest_end+tr} 0)
vreference_run reference_run 0 pwl(0 0 {tnormal+tshs_open-22u-10n} 0 {tnormal+tshs_open-22u-10n+tr} {vdd})
xclk clk d_clk control_input
xrst_n rst_n d_rst_n control_input
xrun run d_run control_input
xtest_mode test_mode d_test_mode control_input
xreference_run reference_run d_reference_run control_input
aseq [d_clk d_rst_n d_run d_test_mode d_reference_run]
+ [d_pd d_load_pd d_sel0 d_rst0 d_flush d_shs d_shr d_ae_en d_test_en
+  d_tap7 d_tap6 d_tap5 d_tap4 d_tap3 d_tap2 d_tap1 d_tap0
+  d_rpd d_rload_pd d_rsel0 d_rrst0 d_rflush d_rshs d_rshr d_rae_en] sequencer_testmode
xbpd d_pd pd vdd_dig 0 phase_buffer
xbload_pd d_load_pd load_pd vdd_dig 0 phase_buffer
xbsel0 d_sel0 sel0 vdd_dig 0 phase_buffer
xbrst0 d_rst0 line_rst0 vdd_dig 0 phase_buffer
xbshs d_shs shs vdd_dig 0 phase_buffer
xbshr d_shr shr vdd_dig 0 phase_buffer
xbae_en d_ae_en ae_en vdd_dig 0 phase_buffer
xbflush d_flush flush vdd_dig 0 phase_buffer
xbtest_en d_test_en test_en vdd_dig 0 phase_buffer
xbtap0 d_tap0 tap0 vdd_dig 0 phase_buffer
xbtap1 d_tap1 tap1 vdd_dig 0 phase_buffer
xbtap2 d_tap2 tap2 vdd_dig 0 phase_buffer
xbtap3 d_tap3 tap3 vdd_dig 0 phase_buffer
xbtap4 d_tap4 tap4 vdd_dig 0 phase_buffer
xbtap5 d_tap5 tap5 vdd_dig 0 phase_buffer
xbtap6 d_tap6 tap6 vdd_dig 0 phase_buffer
xbtap7 d_tap7 tap7 vdd_dig 0 phase_buffer
xbrpd d_rpd rpd vdd_dig 0 phase_buffer
xbrload_pd d_rload_pd rload_pd vdd_dig 0 phase_buffer
xbrsel0 d_rsel0 rsel0 vdd_dig 0 phase_buffer
xbrrst0 d_rrst0 line_rrst0 vdd_dig 0 phase_buffer
xbrshs d_rshs rshs vdd_dig 0 phase_buffer
xbrshr d_rshr rshr vdd_dig 0 phase_buffer
xbrae_en d_rae_en rae_en vdd_dig 0 phase_buffer
xbrflush d_rflush rflush vdd_dig 0 phase_buffer

* first reset of both row 0 pixels, together and unmeasured, before run
* Every photodiode starts below its reset level, so this reset at the run's own corner sets it.
.param dark_start={vdd-0.6}
vfirst_reset first_reset_in 0 pwl(0 0 0.1u 0 {0.1u+tr} {vdd} 0.4u {vdd} {0.4u+tr} 0)
xbfirst_reset first_reset_in 0 0 vdd_dig vdd_dig first_reset sky130_fd_sc_hd__buf_2
xorrst0 line_rst0 first_reset 0 0 vdd_dig vdd_dig rst0 sky130_fd_sc_hd__or2_1
xorrrst0 line_rrst0 first_reset 0 0 vdd_dig vdd_dig rrst0 sky130_fd_sc_hd__or2_1

* next stage samples through the middle of every test line's hold, after the read
vnext next_in 0 pulse(0 {vdd} {t0+tshr_open+0.2u} {tr} {tr} 1.6u {tl} 8)
xbnext next_in 0 0 vdd_dig vdd_dig next sky130_fd_sc_hd__buf_2
xbnext_b next 0 0 vdd_dig vdd_dig next_b sky130_fd_sc_hd__inv_2

* string references from the dark-column replica, on all the time
xreferences ref_hi ref_lo vdd vdd_dig 0 test_references

* clamp level of the array
xclamp vclamp 0 vdd 0 array_clamp

* dut column, row 0 dark and read only after test mode
xpix0 diode0 rst0 sel0 col vrd vdd 0 pixel3t
xdiode0 diode0 0 photodiode
xbias_legs ibias_n ibias_p vdd vdd 0 bias_legs
xdut col shs shr pd load_pd test_en ae_en tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ ibias_n ibias_p ref_hi ref_lo vclamp out_sig out_rst next next_b flush vrd vdd 0 column_bench

* reference column, its dark row read at the same time
xrpix0 rdiode0 rrst0 rsel0 rcol rvrd vdd 0 pixel3t
xrdiode0 rdiode0 0 photodiode
xbias_legs_reference ribias_n ribias_p vdd vdd 0 bias_legs
xref rcol rshs rshr rpd rload_pd low rae_en low low low low low low low low
+ ribias_n ribias_p ref_hi ref_lo vclamp rout_sig rout_rst next next_b rflush rvrd vdd 0 column_bench

.ic v(diode0)={dark_start} v(rdiode0)={dark_start} v(xreferences.diode)={dark_start}
.tran 1n {tnormal+tshr_open+0.2u}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(shs) v(shr) v(out_sig) v(out_rst) v(rout_sig) v(rout_rst) v(ref_hi) v(ref_lo) v(ibias_n) v(rcol)
run
wrdata testmode.dat v(shs) v(shr) v(out_sig) v(out_rst) v(ref_hi) v(ref_lo)

* ibias_n while test mode holds the load down, from run to the end of the test lines
meas tran ibias_n_min_v min v(ibias_n) from=0.52u to=$&test_lines_end
meas tran ibias_n_max_v max v(ibias_n) from=0.52u to=$&test_lines_end

* normal line after test mode against the reference, 100 ns after shr opens
let exit_error = 1e3*abs(v(out_rst)-v(out_sig)-v(rout_rst)+v(rout_sig))
meas tran exit_error_mv find exit_error at=$&exit_read

* string against the dark column's range, from the reference column's dark reset level
let range_top = v(rcol)-v(ref_hi)
let range_bottom = v(ref_lo)-v(rcol)+0.2
meas tran top_v find range_top at=$&range_read > /dev/null
meas tran bottom_v find range_bottom at=$&range_read > /dev/null
let ref_hi_below_dark_mv = 1e3*top_v
let ref_lo_inside_swing_mv = 1e3*bottom_v
print ref_hi_below_dark_mv ref_lo_inside_swing_mv
.endc
.end
