* model comparison: whole column under its sequencer on a mid-scale line
.include spice/zebcolumn.spice
.include benches/include/column_bench.sp
.include benches/include/sequencer_io.sp

* run is seen at the 0.52 us clock edge, so pd falls there and line 0 starts 48 cycles later
.param tl=4.62u t0=1.48u tr=0.2n
.param tshs_open=1.04u tshr_open=2.62u tread=4.1u
.param tm0={t0+3*tl} tm1={t0+4*tl}
.csparam half_supply={vdd/2}
.csparam previous_signal={tm0+tshs_open}
.csparam previous_reset={tm0+tshr_open}
.csparam line_start={tm1}
.csparam line_signal={tm1+tshs_open}
.csparam line_reset={tm1+tshr_open}
.csparam read_time={tm1+tread}

* Every photodiode starts below its reset level, so the first-pass reset at the run's own corner sets it.
* Row 1 swings about 125 mV below its reset level by its second pass, the middle of the signal range.
.param dark_start={vdd-0.6} iphoto=0.5n

vdd vdd 0 {vdd}
vdd_dig vdd_dig 0 {vdd}
vlow low 0 0

* sequencer, three rows, 2 us hold
.model sequencer_readout d_cosim simulation="ivlng" sim_args=["@ROOT@/build/sequencer/readout.vvp"] delay=1p
vclk clk 0 pulse(0 {vdd} 0 {tr} {tr} 9.8n 20n)
vrst_n rst_n 0 pwl(0 0 100n 0 {100n+tr} {vdd})
vrun run 0 pwl(0 0 510n 0 {510n+tr} {vdd})
xclk clk d_clk control_input
xrst_n rst_n d_rst_n control_input
xrun run d_run control_input
xtest low d_test_mode control_input
xreset_mode low d_reset_mode control_input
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

* test references, unused in normal lines
* clamp level of the array
xclamp vclamp 0 vdd 0 array_clamp

vref_hi ref_hi 0 0.7
vref_lo ref_lo 0 0.5

* column: rows 0 to 2 read twice, the first pass unmeasured; row 1 exposed to mid-scale
xpix0 diode0 rst0 sel0 col vrd vdd 0 pixel3t
xpix1 diode1 rst1 sel1 col vrd vdd 0 pixel3t
xpix2 diode2 rst2 sel2 col vrd vdd 0 pixel3t
xdiode0 diode0 0 photodiode
xdiode1 diode1 0 photodiode
xdiode2 diode2 0 photodiode
iphoto1 diode1 0 pwl(0 0 {t0+tl+1.68u} 0 {t0+tl+1.68u+10n} {iphoto} {tm1-0.2u} {iphoto} {tm1-0.2u+10n} 0)
xbias_legs ibias_n ibias_p vdd vdd 0 bias_legs
xdut col shs shr pd load_pd test_en ae_en tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ ibias_n ibias_p ref_hi ref_lo vclamp out_sig out_rst next next_b flush vrd vdd 0 column_bench

.ic v(diode0)={dark_start} v(diode1)={dark_start} v(diode2)={dark_start}
.tran 1n {tm1+tread+0.1u}

.control
set num_threads=1
save v(shs) v(shr) v(sel1) v(col) v(diode1) v(out_sig) v(out_rst)
run

* phase edges of the measured line, as the buffers give them
meas tran sel_rise when v(sel1)=$&half_supply rise=2
meas tran signal_open when v(shs)=$&half_supply fall=1 td=$&line_start
meas tran reset_open when v(shr)=$&half_supply fall=1 td=$&line_start
meas tran signal_close when v(shs)=$&half_supply rise=1 td=$&line_start
meas tran reset_close when v(shr)=$&half_supply rise=1 td=$&line_start
echo block sel_rise 0 $&sel_rise
echo block signal_close 0 $&signal_close
echo block signal_open 0 $&signal_open
echo block reset_close 0 $&reset_close
echo block reset_open 0 $&reset_open
echo block read_time 0 $&read_time

* column before the line, photodiode and column at each opening, outputs at the read
meas tran previous_signal_column find v(col) at=$&previous_signal
meas tran previous_reset_column find v(col) at=$&previous_reset
meas tran line_start_column find v(col) at=$&sel_rise
meas tran signal_diode find v(diode1) at=$&signal_open
meas tran reset_diode find v(diode1) at=$&reset_open
meas tran signal_column find v(col) at=$&signal_open
meas tran reset_column find v(col) at=$&reset_open
meas tran out_signal find v(out_sig) at=$&read_time
meas tran out_reset find v(out_rst) at=$&read_time
echo block previous_signal_column 0 $&previous_signal_column
echo block previous_reset_column 0 $&previous_reset_column
echo block line_start_column 0 $&line_start_column
echo block signal_diode 0 $&signal_diode
echo block reset_diode 0 $&reset_diode
echo block signal_column 0 $&signal_column
echo block reset_column 0 $&reset_column
echo block out_signal 0 $&out_signal
echo block out_reset 0 $&out_reset
let output_difference = out_reset - out_signal
echo block output_difference 0 $&output_difference
quit
.endc
.end
