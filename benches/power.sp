* power: supply current of one column over an active line and in power-down
.include $ROOT/spice/zebcolumn.spice
.include $ROOT/spice/readout_core.spice
.include $ROOT/benches/include/column_bench.sp
.include $ROOT/benches/include/sequencer_io.sp

* run is seen at the 0.52 us clock edge and line 0 starts 48 cycles later; run falls in line 1, so pd
* rises at its end (10.72 us) and the bench stays 5 us in power-down
.param tl=4.62u t0=1.48u tr=0.2n
.param tshr_open=2.62u
.param tstop={t0+2*tl} tpower_down=5u
* Every photodiode starts below its reset level, so an unmeasured reset at the run's own corner sets it.
.param dark_start={vdd-0.6}
.csparam line1_start={t0+tl}
.csparam line1_end={t0+2*tl}
.csparam powerdown_start={t0+2*tl+tpower_down-3u}
.csparam powerdown_end={t0+2*tl+tpower_down}

vdd vdd 0 {vdd}
vdd_dig vdd_dig 0 {vdd}
vlow low 0 0

* sequencer, one row, 2 us hold
.model sequencer_power d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/power.vvp"] delay=1p
vclk clk 0 pulse(0 {vdd} 0 {tr} {tr} 9.8n 20n)
vrst_n rst_n 0 pwl(0 0 100n 0 {100n+tr} {vdd})
vrun run 0 pwl(0 0 510n 0 {510n+tr} {vdd} {t0+1.5*tl} {vdd} {t0+1.5*tl+tr} 0)
xclk clk d_clk control_input
xrst_n rst_n d_rst_n control_input
xrun run d_run control_input
xtest low d_test_mode control_input
xreset_mode low d_reset_mode control_input
aseq [d_clk d_rst_n d_run d_test_mode d_reset_mode]
+ [d_pd d_load_pd d_sel0 d_rst0 d_flush d_shs d_shr d_ae_en d_test_en
+  d_tap7 d_tap6 d_tap5 d_tap4 d_tap3 d_tap2 d_tap1 d_tap0] sequencer_power
xbpd d_pd pd vdd_dig 0 phase_buffer
xbload_pd d_load_pd load_pd vdd_dig 0 phase_buffer
xbsel0 d_sel0 sel0 vdd_dig 0 phase_buffer
xbrst0 d_rst0 rst0 vdd_dig 0 phase_buffer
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

* next stage samples through the middle of both holds
vnext next_in 0 pulse(0 {vdd} {t0+tshr_open+0.2u} {tr} {tr} 1.6u {tl} 2)
xbnext next_in 0 0 vdd_dig vdd_dig next sky130_fd_sc_hd__buf_2
xbnext_b next 0 0 vdd_dig vdd_dig next_b sky130_fd_sc_hd__inv_2

* test references at fixed levels, on all the time
vref_hi ref_hi 0 0.6
vref_lo ref_lo 0 0.4

* bias legs, on through power-down
* The legs draw from vdd and count in both figures, as the 1 uA and 4 uA bench currents did. Their
* reference diodes, which a whole array shares, draw from vdd_reference and count in neither.
vdd_reference vdd_reference 0 {vdd}
xbias_legs ibias_n ibias_p vdd vdd_reference 0 bias_legs

* clamp reference of the array edge, on a supply of its own
* One reference serves the 320 slices of an edge, so pd_edge_na adds a 320th of its supply current,
* its 1 uA pin current included.
vdd_clamp vdd_clamp 0 {vdd}
xclamp vclamp pd vdd_clamp 0 array_clamp

* column, row 0 dark
* The other rows' photodiodes start at their power-down level and draw their dark current from vrd.
xpix0 diode0 rst0 sel0 col vrd vdd 0 pixel3t
xdiode0 diode0 0 photodiode
xdut col shs shr pd load_pd test_en ae_en tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ ibias_n ibias_p ref_hi ref_lo vclamp out_sig out_rst next next_b flush vrd vdd 0 column_bench

.ic v(diode0)={dark_start}
.tran 1n {tstop+tpower_down}

.control
set num_threads=1
save v(vdd) i(vdd) i(vref_hi) i(vdd_clamp)
run

* line 1
let supply_power = -1e6*v(vdd)*i(vdd)
meas tran active_uw avg supply_power from=$&line1_start to=$&line1_end
let clamp_reference_power = -1e6*v(vdd)*i(vdd_clamp)/320
meas tran clamp_reference_uw avg clamp_reference_power from=$&line1_start to=$&line1_end

* last 3 us of power-down, supply and ref_hi
let powerdown_current = -1e9*i(vdd)+1e9*abs(i(vref_hi))
meas tran pd_na avg powerdown_current from=$&powerdown_start to=$&powerdown_end

* with the column's share of the clamp reference
let clamp_reference_current = -1e9*i(vdd_clamp)/320
meas tran clamp_reference_na avg clamp_reference_current from=$&powerdown_start to=$&powerdown_end
let pd_edge_na = pd_na + clamp_reference_na
print pd_edge_na
.endc
.end
