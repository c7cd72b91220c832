* lag: a dark frame after a bright one against the same frame after a dark one, flushed and soft
.include $ROOT/spice/zebcolumn.spice
.include $ROOT/spice/readout_core.spice
.include $ROOT/benches/include/column_bench.sp

* line timing of the sequencer in 20 ns cycles: 2-cycle gaps, 50-cycle samples, a 25-cycle reset and a
* 2 us hold
.param tl=4.62u t0=0.1u tr=0.2n
.param tshs=40n tshs_open=1.04u trst=1.08u trst_end=1.58u tshr=1.62u tshr_open=2.62u read=0.1u
.param tflush=0.1u tae={trst+tflush+40n} tae_end={tshr_open+20n}
.csparam t0={t0}
.csparam tl={tl}
.csparam tshs_open={tshs_open}
.csparam tshr_open={tshr_open}
.csparam read={read}
.csparam iphoto={iphoto}
.csparam flush_end={t0+5*tl+trst+tflush}
.csparam reset_end={t0+5*tl+trst_end}

* One row is read, so every line is a new frame of the same two pixels. Line 0 is unmeasured, lines 1 to 3
* are dark, line 4 is the bright frame of the exposed pixel and line 5 is dark again. In soft mode the
* bright frame's reset falls short of the dark pixel's level, and line 5's reset takes back part of the
* shortfall, which its double-sampled output reads as signal. A soft-reset dark pixel's level also creeps
* up by a few millivolts a frame, so that lag grows slowly with the number of dark frames ahead of the
* bright one. In flush mode every reset starts from the flush level, with the column at the follower's level.
* Every photodiode starts below its reset level, so the reset of line 0 at the run's own corner sets it.
.param dark_start={vdd-0.6} iphoto=6.7n
.param tlight={t0+3*tl+tshr_open+0.1u} tdark={t0+4*tl-0.2u}

vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd}
vlow low 0 0

* phases: the row stays selected, as in a one-row array
vsel sel_in 0 pwl(0 0 {t0} 0 {t0+tr} {vdd})
vrst rst_in 0 pulse(0 {vdd} {t0+trst} {tr} {tr} {trst_end-trst} {tl})
vae_en ae_en_in 0 pulse(0 {vdd} {t0+tae} {tr} {tr} {tae_end-tae} {tl})
vflush flush_in 0 pulse(0 {vdd} {t0+trst} {tr} {tr} {tflush} {tl})
vshs shs_in 0 pulse(0 {vdd} {t0+tshs} {tr} {tr} {tshs_open-tshs} {tl})
vshr shr_in 0 pulse(0 {vdd} {t0+tshr} {tr} {tr} {tshr_open-tshr} {tl})
vnext next_in 0 pulse(0 {vdd} {t0+tshr_open+0.2u} {tr} {tr} 1.6u {tl})
xbsel sel_in 0 0 vdd_dig vdd_dig sel sky130_fd_sc_hd__buf_2
xbrst rst_in 0 0 vdd_dig vdd_dig rst sky130_fd_sc_hd__buf_2
xbae_en ae_en_in 0 0 vdd_dig vdd_dig ae_en sky130_fd_sc_hd__buf_2
xbflush flush_in 0 0 vdd_dig vdd_dig flush sky130_fd_sc_hd__buf_2
xbshs shs_in 0 0 vdd_dig vdd_dig shs sky130_fd_sc_hd__buf_2
xbshr shr_in 0 0 vdd_dig vdd_dig shr sky130_fd_sc_hd__buf_2
xbnext next_in 0 0 vdd_dig vdd_dig next sky130_fd_sc_hd__buf_2
xbnext_b next 0 0 vdd_dig vdd_dig next_b sky130_fd_sc_hd__inv_2

* test references, unused in normal lines
* clamp level of the array
xclamp vclamp 0 vdd 0 array_clamp

vref_hi ref_hi 0 0.7
vref_lo ref_lo 0 0.5

* two columns on the same phases, the exposed pixel lit after the reset sample of line 3 until just
* before line 4
.subckt lag_pair out_sig_exposed out_rst_exposed out_sig_dark out_rst_dark diode_exposed rst sel shs shr ae_en
+ flush vclamp ref_hi ref_lo next next_b vdd vss
xpix_exposed diode_exposed rst sel col_exposed vrd_exposed vdd vss pixel3t
xdiode_exposed diode_exposed vss photodiode
ilight diode_exposed vss pwl(0 0 {tlight} 0 {tlight+10n} {iphoto} {tdark} {iphoto} {tdark+10n} 0)
xbias_legs_exposed ibias_n_exposed ibias_p_exposed vdd vdd vss bias_legs
xexposed col_exposed shs shr vss vss vss ae_en vss vss vss vss vss vss vss vss
+ ibias_n_exposed ibias_p_exposed ref_hi ref_lo vclamp out_sig_exposed out_rst_exposed next next_b flush vrd_exposed
+ vdd vss column_bench
xpix_dark diode_dark rst sel col_dark vrd_dark vdd vss pixel3t
xdiode_dark diode_dark vss photodiode
xbias_legs_dark ibias_n_dark ibias_p_dark vdd vdd vss bias_legs
xdark col_dark shs shr vss vss vss ae_en vss vss vss vss vss vss vss vss
+ ibias_n_dark ibias_p_dark ref_hi ref_lo vclamp out_sig_dark out_rst_dark next next_b flush vrd_dark vdd vss
+ column_bench
.ends

* flush mode, and soft mode with the reset drains held at vdd
xflushed out_sig_exposed out_rst_exposed out_sig_dark out_rst_dark diode_exposed rst sel shs shr ae_en
+ flush vclamp ref_hi ref_lo next next_b vdd 0 lag_pair
xsoft soft_sig_exposed soft_rst_exposed soft_sig_dark soft_rst_dark soft_diode_exposed rst sel shs shr ae_en
+ low vclamp ref_hi ref_lo next next_b vdd 0 lag_pair

.ic v(diode_exposed)={dark_start} v(xflushed.diode_dark)={dark_start}
+ v(soft_diode_exposed)={dark_start} v(xsoft.diode_dark)={dark_start}
* The circuit runs twice, so it steps at 2 ns, which moves lag_pct by about 0.3 % of itself against 1 ns.
.tran 2n {t0+5*tl+tshr_open+0.2u}

.control
set num_threads=1
save v(out_sig_exposed) v(out_rst_exposed) v(out_sig_dark) v(out_rst_dark) v(diode_exposed)
+ v(soft_sig_exposed) v(soft_rst_exposed) v(soft_sig_dark) v(soft_rst_dark) v(soft_diode_exposed)
+ v(xflushed.vrd_exposed) v(vdd)

* meas prints name = value, which would read as a figure, so its lines go to /dev/null
let previous_opening = t0 + 3*tl + tshr_open
let signal_opening = t0 + 4*tl + tshs_open
let reset_opening = t0 + 4*tl + tshr_open
let bright_read = t0 + 4*tl + tshr_open + read
let after_read = t0 + 5*tl + tshr_open + read

* photocurrent for a 250 mV bright frame in flush mode
* A bright pixel's reset level hardly depends on how far it fell, so one run sets the swing that the light
* must give, and the photocurrent is scaled to it before the measured run.
run
meas tran previous_reset_v find v(diode_exposed) at=$&previous_opening > /dev/null
meas tran diode_signal_v find v(diode_exposed) at=$&signal_opening > /dev/null
meas tran diode_reset_v find v(diode_exposed) at=$&reset_opening > /dev/null
let current = iphoto*(previous_reset_v - diode_reset_v + 0.25)/(previous_reset_v - diode_signal_v)
alterparam iphoto = $&current
reset
run

* double-sampled outputs, read 0.1 us after shr opens, and the ghost against the dark column
let output_exposed = v(out_rst_exposed) - v(out_sig_exposed)
let output_dark = v(out_rst_dark) - v(out_sig_dark)
let soft_exposed = v(soft_rst_exposed) - v(soft_sig_exposed)
let soft_dark = v(soft_rst_dark) - v(soft_sig_dark)
meas tran bright_exposed_v find output_exposed at=$&bright_read > /dev/null
meas tran bright_dark_v find output_dark at=$&bright_read > /dev/null
meas tran after_exposed_v find output_exposed at=$&after_read > /dev/null
meas tran after_dark_v find output_dark at=$&after_read > /dev/null
meas tran soft_bright_exposed_v find soft_exposed at=$&bright_read > /dev/null
meas tran soft_bright_dark_v find soft_dark at=$&bright_read > /dev/null
meas tran soft_after_exposed_v find soft_exposed at=$&after_read > /dev/null
meas tran soft_after_dark_v find soft_dark at=$&after_read > /dev/null

* photodiode swing of the bright frame, between the openings of its two samples
meas tran diode_signal_v find v(diode_exposed) at=$&signal_opening > /dev/null
meas tran diode_reset_v find v(diode_exposed) at=$&reset_opening > /dev/null

* lag as the size of the ghost over the bright signal, the ghost signed
let bright_mv = 1e3*(bright_exposed_v - bright_dark_v)
let bright_diode_mv = 1e3*(diode_reset_v - diode_signal_v)
let ghost_mv = 1e3*(after_exposed_v - after_dark_v)
let lag_pct = 100*abs(ghost_mv)/bright_mv
let soft_bright_mv = 1e3*(soft_bright_exposed_v - soft_bright_dark_v)
let soft_ghost_mv = 1e3*(soft_after_exposed_v - soft_after_dark_v)
let soft_lag_pct = 100*abs(soft_ghost_mv)/soft_bright_mv
print lag_pct
print ghost_mv
print bright_mv
print bright_diode_mv
print soft_lag_pct
print soft_ghost_mv
print soft_bright_mv

* reset drain line in the last flush: its level at the end of the slot, and the time from there until
* it is back within 1 mV of vdd
let drain_error = v(vdd) - v(xflushed.vrd_exposed)
meas tran vrd_flush_v find v(xflushed.vrd_exposed) at=$&flush_end > /dev/null
meas tran vrd_back_s when drain_error=1m fall=last > /dev/null
let vrd_return_ns = 1e9*(vrd_back_s - flush_end)
let soft_part_left_ns = 1e9*(reset_end - vrd_back_s)
print vrd_flush_v
print vrd_return_ns
print soft_part_left_ns
.endc
.end
