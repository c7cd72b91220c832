* inl: nine signal levels on one column under the sequencer, double-sampled output against photodiode swing
.include $ROOT/spice/zebcolumn.spice
.include $ROOT/spice/readout_core.spice
.include $ROOT/benches/include/column_bench.sp
.include $ROOT/benches/include/sequencer_io.sp

* run is seen at the 60 ns clock edge, so pd falls there and line 0 starts 48 cycles later
.param tl=4.62u t0=1.02u tr=0.2n
.param tshs_open=1.04u trst_end=1.58u tshr_open=2.62u read=0.1u
.param tstart=0.1u tstop=0.2u
.param tint={12*tl-trst_end-tstart-tstop}
* One step of photocurrent gives about 31 mV of probed swing at tt. The flushed reset takes none of it
* back, so the step needs no temperature term.
.param istep=27.4p
.param bright=1.0 dark={vdd-0.35}
.csparam t0={t0}
.csparam tl={tl}
.csparam tshs_open={tshs_open}
.csparam tshr_open={tshr_open}
.csparam read={read}

vdd vdd 0 {vdd}
vdd_dig vdd_dig 0 {vdd}
vlow low 0 0

* sequencer, twelve rows, 2 us hold
.model sequencer_inl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/inl12.vvp"] delay=1p
vclk clk 0 pulse(0 {vdd} 0 {tr} {tr} 9.8n 20n)
vrst_n rst_n 0 pwl(0 0 50n 0 {50n+tr} {vdd})
vrun run 0 pwl(0 0 50n 0 {50n+tr} {vdd})
xclk clk d_clk control_input
xrst_n rst_n d_rst_n control_input
xrun run d_run control_input
xtest low d_test_mode control_input
* reset mode, flush unless a soft-mode record sets soft=1
.param soft=0
vreset_mode reset_mode 0 {soft*vdd}
xreset_mode reset_mode d_reset_mode control_input
aseq [d_clk d_rst_n d_run d_test_mode d_reset_mode]
+ [d_pd d_load_pd d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+  d_rst11 d_rst10 d_rst9 d_rst8 d_rst7 d_rst6 d_rst5 d_rst4 d_rst3 d_rst2 d_rst1 d_rst0 d_flush d_shs d_shr d_ae_en d_test_en
+  d_tap7 d_tap6 d_tap5 d_tap4 d_tap3 d_tap2 d_tap1 d_tap0] sequencer_inl
xbpd d_pd pd vdd_dig 0 phase_buffer
xbload_pd d_load_pd load_pd vdd_dig 0 phase_buffer
xbsel0 d_sel0 sel0 vdd_dig 0 phase_buffer
xbsel1 d_sel1 sel1 vdd_dig 0 phase_buffer
xbsel2 d_sel2 sel2 vdd_dig 0 phase_buffer
xbsel3 d_sel3 sel3 vdd_dig 0 phase_buffer
xbsel4 d_sel4 sel4 vdd_dig 0 phase_buffer
xbsel5 d_sel5 sel5 vdd_dig 0 phase_buffer
xbsel6 d_sel6 sel6 vdd_dig 0 phase_buffer
xbsel7 d_sel7 sel7 vdd_dig 0 phase_buffer
xbsel8 d_sel8 sel8 vdd_dig 0 phase_buffer
xbsel9 d_sel9 sel9 vdd_dig 0 phase_buffer
xbsel10 d_sel10 sel10 vdd_dig 0 phase_buffer
xbsel11 d_sel11 sel11 vdd_dig 0 phase_buffer
xbrst0 d_rst0 rst0 vdd_dig 0 phase_buffer
xbrst1 d_rst1 rst1 vdd_dig 0 phase_buffer
xbrst2 d_rst2 rst2 vdd_dig 0 phase_buffer
xbrst3 d_rst3 rst3 vdd_dig 0 phase_buffer
xbrst4 d_rst4 rst4 vdd_dig 0 phase_buffer
xbrst5 d_rst5 rst5 vdd_dig 0 phase_buffer
xbrst6 d_rst6 rst6 vdd_dig 0 phase_buffer
xbrst7 d_rst7 rst7 vdd_dig 0 phase_buffer
xbrst8 d_rst8 rst8 vdd_dig 0 phase_buffer
xbrst9 d_rst9 rst9 vdd_dig 0 phase_buffer
xbrst10 d_rst10 rst10 vdd_dig 0 phase_buffer
xbrst11 d_rst11 rst11 vdd_dig 0 phase_buffer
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

* photocurrent from just after the first-pass reset to just before the second-pass select
.subckt photocurrent diode vss start=0 current=0
vshape shape vss pwl(0 0 {start} 0 {start+10n} 1 {start+tint} 1 {start+tint+10n} 0)
bflow diode vss i={current}*v(shape,vss)
.ends

* rows 0 to 8 measured, row k integrating k steps; rows 9 and 10 dark for the history, row 11 dark so
* that row 0 follows a dark line; every row read twice, the first pass unmeasured
xpix0 diode0 rst0 sel0 col vrd drain0 0 pixel3t
xpix1 diode1 rst1 sel1 col vrd drain1 0 pixel3t
xpix2 diode2 rst2 sel2 col vrd drain2 0 pixel3t
xpix3 diode3 rst3 sel3 col vrd drain3 0 pixel3t
xpix4 diode4 rst4 sel4 col vrd drain4 0 pixel3t
xpix5 diode5 rst5 sel5 col vrd drain5 0 pixel3t
xpix6 diode6 rst6 sel6 col vrd drain6 0 pixel3t
xpix7 diode7 rst7 sel7 col vrd drain7 0 pixel3t
xpix8 diode8 rst8 sel8 col vrd drain8 0 pixel3t
xpix9 diode9 rst9 sel9 col vrd vdd 0 pixel3t
xpix10 diode10 rst10 sel10 col vrd vdd 0 pixel3t
xpix11 diode11 rst11 sel11 col vrd vdd 0 pixel3t
vdrain0 vdd drain0 0
vdrain1 vdd drain1 0
vdrain2 vdd drain2 0
vdrain3 vdd drain3 0
vdrain4 vdd drain4 0
vdrain5 vdd drain5 0
vdrain6 vdd drain6 0
vdrain7 vdd drain7 0
vdrain8 vdd drain8 0
xdiode0 diode0 0 photodiode
xdiode1 diode1 0 photodiode
xdiode2 diode2 0 photodiode
xdiode3 diode3 0 photodiode
xdiode4 diode4 0 photodiode
xdiode5 diode5 0 photodiode
xdiode6 diode6 0 photodiode
xdiode7 diode7 0 photodiode
xdiode8 diode8 0 photodiode
xdiode9 diode9 0 photodiode
xdiode10 diode10 0 photodiode
xdiode11 diode11 0 photodiode
xlight1 diode1 0 photocurrent start={t0+1*tl+trst_end+tstart} current={1*istep}
xlight2 diode2 0 photocurrent start={t0+2*tl+trst_end+tstart} current={2*istep}
xlight3 diode3 0 photocurrent start={t0+3*tl+trst_end+tstart} current={3*istep}
xlight4 diode4 0 photocurrent start={t0+4*tl+trst_end+tstart} current={4*istep}
xlight5 diode5 0 photocurrent start={t0+5*tl+trst_end+tstart} current={5*istep}
xlight6 diode6 0 photocurrent start={t0+6*tl+trst_end+tstart} current={6*istep}
xlight7 diode7 0 photocurrent start={t0+7*tl+trst_end+tstart} current={7*istep}
xlight8 diode8 0 photocurrent start={t0+8*tl+trst_end+tstart} current={8*istep}

* dut column
xbias_legs ibias_n ibias_p vdd vdd 0 bias_legs
xdut col shs shr pd load_pd test_en ae_en tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ ibias_n ibias_p ref_hi ref_lo vclamp out_sig out_rst next next_b flush vrd vdd 0 column_bench

* follower current source replica, drain held at the reset output
xreplica1 replica ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xreplica2 replica ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
ereplica replica 0 out_rst 0 1

* Rows 0 to 10 start well below the reset level, so that the first-pass reset sets them whatever the
* corner, and rows 9 and 10 come out of it alike. Row 11 starts near the dark level of an unselected pixel.
.ic v(diode0)={bright} v(diode1)={bright} v(diode2)={bright} v(diode3)={bright} v(diode4)={bright} v(diode5)={bright}
+ v(diode6)={bright} v(diode7)={bright} v(diode8)={bright} v(diode9)={bright} v(diode10)={bright} v(diode11)={dark}
.tran 1n {t0+22*tl+tshr_open+0.2u}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(shs) v(shr) v(out_sig) v(out_rst) v(col) v(vdd) v(replica)
+ v(diode0) v(diode1) v(diode2) v(diode3) v(diode4) v(diode5) v(diode6) v(diode7) v(diode8)
+ i(vdrain0) i(vdrain1) i(vdrain2) i(vdrain3) i(vdrain4) i(vdrain5) i(vdrain6) i(vdrain7) i(vdrain8)
+ @m.xreplica1.msky130_fd_pr__pfet_01v8[vdsat]
run
wrdata inl.dat v(shs) v(shr) v(out_sig) v(out_rst) v(diode0) v(diode1) v(diode2) v(diode3) v(diode4) v(diode5) v(diode6) v(diode7) v(diode8)

* column level and load current at the measured signal samples, lines 12 to 20
let col_min_v = v(vdd)[0]
let row = 0
while row < 9
  let opening = t0 + (12 + row)*tl + tshs_open
  meas tran col_v find v(col) at=$&opening
  if col_v < col_min_v
    let col_min_v = col_v
  end
  let load = 1e6*i(vdrain$&row)
  meas tran load_current_ua_$&row find load at=$&opening
  let row = row + 1
end
print col_min_v

* current source headroom at the dark level, line 12
let dark_read = t0 + 12*tl + tshr_open + read
let headroom = 1e3*(v(vdd) - v(replica) - abs(@m.xreplica1.msky130_fd_pr__pfet_01v8[vdsat]))
meas tran headroom_mv find headroom at=$&dark_read

* dark rows alike: row 9 after the 250 mV line (line 21), row 10 after the dark row 9 (line 22)
let bright_read = t0 + 21*tl + tshr_open + read
let after_dark_read = t0 + 22*tl + tshr_open + read
let output = v(out_rst) - v(out_sig)
meas tran dark_after_bright_v find output at=$&bright_read
meas tran dark_after_dark_v find output at=$&after_dark_read
let history_mv = 1e3*(dark_after_bright_v - dark_after_dark_v)
print history_mv
.endc
.end
