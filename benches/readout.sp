* readout: whole column under its sequencer, double-sampled output against a settled reference
.include $ROOT/spice/zebcolumn.spice
.include $ROOT/spice/readout_core.spice
.include $ROOT/benches/include/column_bench.sp
.include $ROOT/benches/include/sequencer_io.sp

* run is seen at the 0.52 us clock edge, so pd falls there and line 0 starts 48 cycles later
.param tl=4.62u t0=1.48u tr=0.2n
.param tshs_open=1.04u trst_end=1.58u tshr_open=2.62u tref=6u
.param tm0={t0+3*tl} tm1={t0+4*tl} tm2={t0+5*tl}
.csparam t0={t0}
.csparam tl={tl}
.csparam tshs_open={tshs_open}
.csparam next_read={t0+5*tl+tshr_open+1.5u}

* Every photodiode starts below its reset level, so the first-pass reset at the run's own corner sets it.
* Row 1 is full scale: its photodiode swings 300 to 350 mV below its reset level, past the 250 mV signal
* range, so the column reaches the lowest level of its range.
.param dark_start={vdd-0.6} iphoto=2.2n

vdd vdd 0 {vdd}
vdd_dig vdd_dig 0 {vdd}
vlow low 0 0

* sequencer, three rows, 2 us hold
.model sequencer_readout d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/readout.vvp"] delay=1p
vclk clk 0 pulse(0 {vdd} 0 {tr} {tr} 9.8n 20n)
vrst_n rst_n 0 pwl(0 0 100n 0 {100n+tr} {vdd})
vrun run 0 pwl(0 0 510n 0 {510n+tr} {vdd})
xclk clk d_clk control_input
xrst_n rst_n d_rst_n control_input
xrun run d_run control_input
xtest low d_test_mode control_input
* reset mode, flush unless a soft-mode record sets soft=1
.param soft=0
vreset_mode reset_mode 0 {soft*vdd}
xreset_mode reset_mode d_reset_mode control_input
aseq [d_clk d_rst_n d_run d_test_mode d_reset_mode]
+ [d_pd d_load_pd d_sel2 d_sel1 d_sel0 d_rst2 d_rst1 d_rst0 d_flush d_shs d_shr d_ae_en d_test_en
+  d_tap7 d_tap6 d_tap5 d_tap4 d_tap3 d_tap2 d_tap1 d_tap0] sequencer_readout
xbpd d_pd pd vdd_dig 0 phase_buffer
xbload_pd d_load_pd load_pd vdd_dig 0 phase_buffer
xbsel0 d_sel0 sel0 vdd_dig 0 phase_buffer
xbsel1 d_sel1 sel1 vdd_dig 0 phase_buffer
xbsel2 d_sel2 sel2 vdd_dig 0 phase_buffer
xbrst0 d_rst0 rst0 vdd_dig 0 phase_buffer
xbrst1 d_rst1 rst1 vdd_dig 0 phase_buffer
xbrst2 d_rst2 rst2 vdd_dig 0 phase_buffer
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

* next stage samples through the middle of every hold
vnext next_in 0 pulse(0 {vdd} {t0+tshr_open+0.2u} {tr} {tr} 1.6u {tl})
xbnext next_in 0 0 vdd_dig vdd_dig next sky130_fd_sc_hd__buf_2
xbnext_b next 0 0 vdd_dig vdd_dig next_b sky130_fd_sc_hd__inv_2

* The reference next stages sample in lines 0 and 1 only, so that none of their edges falls in the
* reference windows, which follow one another from line 2 to the last reading.
vrnext rnext_in 0 pulse(0 {vdd} {t0+tshr_open+0.2u} {tr} {tr} 1.6u {tl} 2)
xbrnext rnext_in 0 0 vdd_dig vdd_dig rnext sky130_fd_sc_hd__buf_2
xbrnext_b rnext 0 0 vdd_dig vdd_dig rnext_b sky130_fd_sc_hd__inv_2

* test references, unused in normal lines
* clamp level of the array
xclamp vclamp 0 vdd 0 array_clamp

vref_hi ref_hi 0 0.7
vref_lo ref_lo 0 0.5

* dut column: rows 0 to 2 read twice, the first pass unmeasured; row 1 bright
xpix0 diode0 rst0 sel0 col vrd vdd 0 pixel3t
xpix1 diode1 rst1 sel1 col vrd vdd 0 pixel3t
xpix2 diode2 rst2 sel2 col vrd vdd 0 pixel3t
xdiode0 diode0 0 photodiode
xdiode1 diode1 0 photodiode
xdiode2 diode2 0 photodiode
iphoto1 diode1 0 pwl(0 0 {t0+tl+trst_end+0.1u} 0 {t0+tl+trst_end+0.1u+10n} {iphoto}
+ {tm1+tshs_open-tref-0.2u} {iphoto} {tm1+tshs_open-tref-0.2u+10n} 0)
xbias_legs ibias_n ibias_p vdd vdd 0 bias_legs
xdut col shs shr pd load_pd test_en ae_en tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ ibias_n ibias_p ref_hi ref_lo vclamp out_sig out_rst next next_b flush vrd vdd 0 column_bench

* signal-sample references: column k holds a copy of row k, selected in its first-pass line as the
* sequencer selects row k, then selected and sampling tref before the dut opens
* The selects come from sources of their own. An or2 of the sequencer's select and a window glitched
* where both were high and kicked the held reference by tens of microvolts.
vrsel0 rsel0_in 0 pwl(0 0 {t0+0*tl+20n} 0 {t0+0*tl+20n+tr} {vdd} {t0+1*tl} {vdd} {t0+1*tl+tr} 0
+ {tm0+tshs_open-tref-40n} 0 {tm0+tshs_open-tref-40n+tr} {vdd} {tm0+tshs_open+0.5u} {vdd} {tm0+tshs_open+0.5u+tr} 0)
vrsel1 rsel1_in 0 pwl(0 0 {t0+1*tl+20n} 0 {t0+1*tl+20n+tr} {vdd} {t0+2*tl} {vdd} {t0+2*tl+tr} 0
+ {tm1+tshs_open-tref-40n} 0 {tm1+tshs_open-tref-40n+tr} {vdd} {tm1+tshs_open+0.5u} {vdd} {tm1+tshs_open+0.5u+tr} 0)
vrsel2 rsel2_in 0 pwl(0 0 {t0+2*tl+20n} 0 {t0+2*tl+20n+tr} {vdd} {t0+3*tl} {vdd} {t0+3*tl+tr} 0
+ {tm2+tshs_open-tref-40n} 0 {tm2+tshs_open-tref-40n+tr} {vdd} {tm2+tshs_open+0.5u} {vdd} {tm2+tshs_open+0.5u+tr} 0)
vrshs0 rshs0_in 0 pwl(0 0 {tm0+tshs_open-tref} 0 {tm0+tshs_open-tref+tr} {vdd} {tm0+tshs_open} {vdd} {tm0+tshs_open+tr} 0)
vrshs1 rshs1_in 0 pwl(0 0 {tm1+tshs_open-tref} 0 {tm1+tshs_open-tref+tr} {vdd} {tm1+tshs_open} {vdd} {tm1+tshs_open+tr} 0)
vrshs2 rshs2_in 0 pwl(0 0 {tm2+tshs_open-tref} 0 {tm2+tshs_open-tref+tr} {vdd} {tm2+tshs_open} {vdd} {tm2+tshs_open+tr} 0)
xbrsel0 rsel0_in 0 0 vdd_dig vdd_dig rsel0 sky130_fd_sc_hd__buf_2
xbrsel1 rsel1_in 0 0 vdd_dig vdd_dig rsel1 sky130_fd_sc_hd__buf_2
xbrsel2 rsel2_in 0 0 vdd_dig vdd_dig rsel2 sky130_fd_sc_hd__buf_2
xbrshs0 rshs0_in 0 0 vdd_dig vdd_dig rshs0 sky130_fd_sc_hd__buf_2
xbrshs1 rshs1_in 0 0 vdd_dig vdd_dig rshs1 sky130_fd_sc_hd__buf_2
xbrshs2 rshs2_in 0 0 vdd_dig vdd_dig rshs2 sky130_fd_sc_hd__buf_2
xrpix0 rdiode0 rst0 rsel0 rcol0 rvrd0 vdd 0 pixel3t
xrpix1 rdiode1 rst1 rsel1 rcol1 rvrd1 vdd 0 pixel3t
xrpix2 rdiode2 rst2 rsel2 rcol2 rvrd2 vdd 0 pixel3t
xrdiode0 rdiode0 0 photodiode
xrdiode1 rdiode1 0 photodiode
xrdiode2 rdiode2 0 photodiode
irphoto1 rdiode1 0 pwl(0 0 {t0+tl+trst_end+0.1u} 0 {t0+tl+trst_end+0.1u+10n} {iphoto}
+ {tm1+tshs_open-tref-0.2u} {iphoto} {tm1+tshs_open-tref-0.2u+10n} 0)
xbias_legs0 ribias_n0 ribias_p0 vdd vdd 0 bias_legs
xbias_legs1 ribias_n1 ribias_p1 vdd vdd 0 bias_legs
xbias_legs2 ribias_n2 ribias_p2 vdd vdd 0 bias_legs
xref0 rcol0 rshs0 low pd load_pd low ae_en low low low low low low low low
+ ribias_n0 ribias_p0 ref_hi ref_lo vclamp rout_sig0 rout_rst0 rnext rnext_b flush rvrd0 vdd 0 column_bench
xref1 rcol1 rshs1 low pd load_pd low ae_en low low low low low low low low
+ ribias_n1 ribias_p1 ref_hi ref_lo vclamp rout_sig1 rout_rst1 rnext rnext_b flush rvrd1 vdd 0 column_bench
xref2 rcol2 rshs2 low pd load_pd low ae_en low low low low low low low low
+ ribias_n2 ribias_p2 ref_hi ref_lo vclamp rout_sig2 rout_rst2 rnext rnext_b flush rvrd2 vdd 0 column_bench

* reset-sample references: cores on a buffered copy of the dut column, which leaves the pixel's
* reset undisturbed, since a hold closed across the soft reset would load it
vhold0 hold0_in 0 pwl(0 0 {tm0+tshr_open-tref} 0 {tm0+tshr_open-tref+tr} {vdd} {tm0+tshr_open} {vdd} {tm0+tshr_open+tr} 0)
vhold1 hold1_in 0 pwl(0 0 {tm1+tshr_open-tref} 0 {tm1+tshr_open-tref+tr} {vdd} {tm1+tshr_open} {vdd} {tm1+tshr_open+tr} 0)
vhold2 hold2_in 0 pwl(0 0 {tm2+tshr_open-tref} 0 {tm2+tshr_open-tref+tr} {vdd} {tm2+tshr_open} {vdd} {tm2+tshr_open+tr} 0)
xbhold0 hold0_in 0 0 vdd_dig vdd_dig hold0 sky130_fd_sc_hd__buf_2
xbhold1 hold1_in 0 0 vdd_dig vdd_dig hold1 sky130_fd_sc_hd__buf_2
xbhold2 hold2_in 0 0 vdd_dig vdd_dig hold2 sky130_fd_sc_hd__buf_2
ecopy col_copy_in 0 col 0 1
rcopy col_copy_in col_copy 7k
ccopy col_copy 0 0.5p
* The followers of these cores are read against the column's, so their bias comes from the same legs.
xbias_legs_h0 ibias_hn0 ibias_h0 vdd vdd 0 bias_legs
xbias_legs_h1 ibias_hn1 ibias_h1 vdd vdd 0 bias_legs
xbias_legs_h2 ibias_hn2 ibias_h2 vdd vdd 0 bias_legs
xhold0 col_copy low hold0 ibias_h0 pd hout_sig0 hout_rst0 vdd 0 readout_core
xhold1 col_copy low hold1 ibias_h1 pd hout_sig1 hout_rst1 vdd 0 readout_core
xhold2 col_copy low hold2 ibias_h2 pd hout_sig2 hout_rst2 vdd 0 readout_core
xnext0 hout_rst0 rnext rnext_b vdd 0 next_stage
xnext1 hout_rst1 rnext rnext_b vdd 0 next_stage
xnext2 hout_rst2 rnext rnext_b vdd 0 next_stage

.ic v(diode0)={dark_start} v(diode1)={dark_start} v(diode2)={dark_start}
+ v(rdiode0)={dark_start} v(rdiode1)={dark_start} v(rdiode2)={dark_start}
.tran 1n {t0+6*tl}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(shs) v(shr) v(next) v(ae_en) v(rst0) v(rst1) v(rst2) v(rshs0) v(rshs1) v(rshs2) v(hold0) v(hold1) v(hold2)
+ v(out_sig) v(out_rst) v(rout_sig0) v(rout_sig1) v(rout_sig2) v(hout_rst0) v(hout_rst1) v(hout_rst2)
+ v(xref0.xslice.xcore.hold_s) v(xref1.xslice.xcore.hold_s) v(xref2.xslice.xcore.hold_s)
+ v(diode0) v(diode1) v(diode2) v(rdiode0) v(rdiode1) v(rdiode2) v(col) v(pd) v(xdut.xnext_signal.held) v(xdut.xnext_reset.held)
run
wrdata readout.dat v(shs) v(shr) v(next) v(ae_en) v(rst0) v(rst1) v(rst2) v(rshs0) v(rshs1) v(rshs2) v(hold0) v(hold1) v(hold2)
+ v(out_sig) v(out_rst) v(rout_sig0) v(rout_sig1) v(rout_sig2) v(hout_rst0) v(hout_rst1) v(hout_rst2)
+ v(xref0.xslice.xcore.hold_s) v(xref1.xslice.xcore.hold_s) v(xref2.xslice.xcore.hold_s)
+ v(diode0) v(diode1) v(diode2) v(rdiode0) v(rdiode1) v(rdiode2) v(col)

* next stage against the follower output at the end of its last sample
meas tran next_signal_v find v(xdut.xnext_signal.held) at=$&next_read
meas tran out_signal_v find v(out_sig) at=$&next_read
meas tran next_reset_v find v(xdut.xnext_reset.held) at=$&next_read
meas tran out_reset_v find v(out_rst) at=$&next_read
let next_stage_error_mv = 1e3*max(abs(next_signal_v-out_signal_v), abs(next_reset_v-out_reset_v))
print next_stage_error_mv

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
