* eclipse: a pixel lit through its line and a saturated pixel, each beside a full-scale one, and the line after
.include $ROOT/spice/zebcolumn.spice
.include $ROOT/spice/readout_core.spice
.include $ROOT/benches/include/column_bench.sp

* line timing of the sequencer, 2 us hold
.param tl=4.62u t0=0.1u tr=0.2n
.param tshs=40n tshs_open=1.04u trst=1.08u trst_end=1.58u tshr=1.62u tshr_open=2.62u read=0.1u
.param tflush=0.1u tae={trst+tflush+40n} tae_end={tshr_open+20n}
.csparam t0={t0}
.csparam tl={tl}
.csparam tshs_open={tshs_open}
.csparam tshr_open={tshr_open}
.csparam read={read}

* Rows 0, 1 and 2 are read twice, the first pass unmeasured. In the second pass row 1 is the pixel under
* test and row 2 is a dark pixel read right after it. Each column carries its own three pixels with the
* same history but for row 1: lit through its whole line at 100 nA (eclipsed), full scale in its frame
* and dark in its line (full_scale, the normal line and the full-scale reference), or driven far past
* the range in its frame and dark in its line (saturated).
.param dark_start={vdd-0.6}
.param full_scale_current=1.0n saturating_current=20n eclipse_current=100n
.param tlit={t0+tl+trst_end+0.1u} tdark={t0+4*tl-0.2u} teclipse_end={t0+4*tl+tshr_open+0.1u}

vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd}
vlow low 0 0

* phases
vsel0 sel0_in 0 pwl(0 0 {t0} 0 {t0+tr} {vdd} {t0+tl} {vdd} {t0+tl+tr} 0
+ {t0+3*tl} 0 {t0+3*tl+tr} {vdd} {t0+4*tl} {vdd} {t0+4*tl+tr} 0)
vsel1 sel1_in 0 pwl(0 0 {t0+tl} 0 {t0+tl+tr} {vdd} {t0+2*tl} {vdd} {t0+2*tl+tr} 0
+ {t0+4*tl} 0 {t0+4*tl+tr} {vdd} {t0+5*tl} {vdd} {t0+5*tl+tr} 0)
vsel2 sel2_in 0 pwl(0 0 {t0+2*tl} 0 {t0+2*tl+tr} {vdd} {t0+3*tl} {vdd} {t0+3*tl+tr} 0
+ {t0+5*tl} 0 {t0+5*tl+tr} {vdd})
vrst0 rst0_in 0 pwl(0 0 {t0+trst} 0 {t0+trst+tr} {vdd} {t0+trst_end} {vdd} {t0+trst_end+tr} 0
+ {t0+3*tl+trst} 0 {t0+3*tl+trst+tr} {vdd} {t0+3*tl+trst_end} {vdd} {t0+3*tl+trst_end+tr} 0)
vrst1 rst1_in 0 pwl(0 0 {t0+tl+trst} 0 {t0+tl+trst+tr} {vdd} {t0+tl+trst_end} {vdd} {t0+tl+trst_end+tr} 0
+ {t0+4*tl+trst} 0 {t0+4*tl+trst+tr} {vdd} {t0+4*tl+trst_end} {vdd} {t0+4*tl+trst_end+tr} 0)
vrst2 rst2_in 0 pwl(0 0 {t0+2*tl+trst} 0 {t0+2*tl+trst+tr} {vdd} {t0+2*tl+trst_end} {vdd} {t0+2*tl+trst_end+tr} 0
+ {t0+5*tl+trst} 0 {t0+5*tl+trst+tr} {vdd} {t0+5*tl+trst_end} {vdd} {t0+5*tl+trst_end+tr} 0)
vae_en ae_en_in 0 pulse(0 {vdd} {t0+tae} {tr} {tr} {tae_end-tae} {tl})
* the flush, off where a soft-mode record sets soft=1
.param soft=0
vflush flush_in 0 pulse(0 {vdd*(1-soft)} {t0+trst} {tr} {tr} {tflush} {tl})
vshs shs_in 0 pulse(0 {vdd} {t0+tshs} {tr} {tr} {tshs_open-tshs} {tl})
vshr shr_in 0 pulse(0 {vdd} {t0+tshr} {tr} {tr} {tshr_open-tshr} {tl})
vnext next_in 0 pulse(0 {vdd} {t0+tshr_open+0.2u} {tr} {tr} 1.6u {tl})
xbsel0 sel0_in 0 0 vdd_dig vdd_dig sel0 sky130_fd_sc_hd__buf_2
xbsel1 sel1_in 0 0 vdd_dig vdd_dig sel1 sky130_fd_sc_hd__buf_2
xbsel2 sel2_in 0 0 vdd_dig vdd_dig sel2 sky130_fd_sc_hd__buf_2
xbrst0 rst0_in 0 0 vdd_dig vdd_dig rst0 sky130_fd_sc_hd__buf_2
xbrst1 rst1_in 0 0 vdd_dig vdd_dig rst1 sky130_fd_sc_hd__buf_2
xbrst2 rst2_in 0 0 vdd_dig vdd_dig rst2 sky130_fd_sc_hd__buf_2
xbae_en ae_en_in 0 0 vdd_dig vdd_dig ae_en sky130_fd_sc_hd__buf_2
xbflush flush_in 0 0 vdd_dig vdd_dig flush sky130_fd_sc_hd__buf_2
xbshs shs_in 0 0 vdd_dig vdd_dig shs sky130_fd_sc_hd__buf_2
xbshr shr_in 0 0 vdd_dig vdd_dig shr sky130_fd_sc_hd__buf_2
xbnext next_in 0 0 vdd_dig vdd_dig next sky130_fd_sc_hd__buf_2
xbnext_b next 0 0 vdd_dig vdd_dig next_b sky130_fd_sc_hd__inv_2

* test references, unused in normal lines
vref_hi ref_hi 0 0.7
vref_lo ref_lo 0 0.5

* clamp level of the array, out of power-down 1 us before line 0's signal sample opens
* That is the stretch row's 1 us wake, and the default 2 us wake gives the reference a microsecond
* more. The bench starts from the operating point of a long power-down.
vpd_clamp pd_clamp_in 0 pwl(0 {vdd} {t0+tshs_open-1u} {vdd} {t0+tshs_open-1u+tr} 0)
xbpd_clamp pd_clamp_in 0 0 vdd_dig vdd_dig pd_clamp sky130_fd_sc_hd__buf_2
xclamp vclamp pd_clamp vdd 0 array_clamp

* one column with its three pixels; the drain of row 1 is brought out for its current
.subckt eclipse_column out_sig out_rst diode1 drain1 col sel0 sel1 sel2 rst0 rst1 rst2 shs shr ae_en flush vclamp
+ ref_hi ref_lo next next_b vdd vss
xpix0 diode0 rst0 sel0 col vrd vdd vss pixel3t
xpix1 diode1 rst1 sel1 col vrd drain1 vss pixel3t
xpix2 diode2 rst2 sel2 col vrd vdd vss pixel3t
xdiode0 diode0 vss photodiode
xdiode1 diode1 vss photodiode
xdiode2 diode2 vss photodiode
xbias_legs ibias_n ibias_p vdd vdd vss bias_legs
xcolumn col shs shr vss vss vss ae_en vss vss vss vss vss vss vss vss
+ ibias_n ibias_p ref_hi ref_lo vclamp out_sig out_rst next next_b flush vrd vdd vss column_bench
.ends

vdrain_eclipsed vdd drain_eclipsed 0
vdrain_full_scale vdd drain_full_scale 0
vdrain_saturated vdd drain_saturated 0
xeclipsed out_sig_eclipsed out_rst_eclipsed diode_eclipsed drain_eclipsed col_eclipsed sel0 sel1 sel2 rst0 rst1 rst2
+ shs shr ae_en flush vclamp ref_hi ref_lo next next_b vdd 0 eclipse_column
xfull_scale out_sig_full_scale out_rst_full_scale diode_full_scale drain_full_scale col_full_scale sel0 sel1 sel2
+ rst0 rst1 rst2 shs shr ae_en flush vclamp ref_hi ref_lo next next_b vdd 0 eclipse_column
xsaturated out_sig_saturated out_rst_saturated diode_saturated drain_saturated col_saturated sel0 sel1 sel2
+ rst0 rst1 rst2 shs shr ae_en flush vclamp ref_hi ref_lo next next_b vdd 0 eclipse_column

* light on row 1 after its first-pass reset
* The kit photodiode model stops converging once forward biased by a few hundred millivolts, so the
* light fades out over the last 100 mV above ground, where a real junction would take it in forward
* conduction. The follower is off there either way.
.subckt light diode vss start=0 stop=1 current=0
vshape shape vss pwl(0 0 {start} 0 {start+10n} 1 {stop} 1 {stop+10n} 0)
bflow diode vss i={current}*v(shape,vss)*0.5*(1+tanh((v(diode,vss)-0.05)/0.02))
.ends
xlight_eclipsed diode_eclipsed 0 light start={tlit} stop={teclipse_end} current={eclipse_current}
xlight_full_scale diode_full_scale 0 light start={tlit} stop={tdark} current={full_scale_current}
xlight_saturated diode_saturated 0 light start={tlit} stop={tdark} current={saturating_current}

* rest of the array edge on vclamp
* The other 319 slices of the edge are lumped into two groups of kit devices with m, each with one column
* node. A group's pixel is selected throughout and reset in every line, standing for the row read in that
* line, and its column holds stay on the column. The eclipsed group is lit at 100 nA a column throughout.
* The switched group is dark but for line 4, so line 3 reads an image with every other column dark and
* line 4, the measured line, a wide eclipse. The groups copy the sizes of pixel3t, column_load,
* reset_drain and eclipse_clamp, so a change to one of those cells belongs here too.
.subckt edge_columns vclamp ae_en flush rst vdd vss columns=1 start=0 stop=1 current=0
xreset vrd rst diode vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 m={columns} ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollower vdd diode source vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 m={columns} ad=2.9 as=4.35 pd=21.16 ps=31.74
xselect source vdd col vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 m={columns} ad=1.16 as=2.32 pd=8.58 ps=17.16
xjunction vss diode sky130_fd_pr__photodiode area={100*columns} perim={40*columns}
xlight diode vss light start={start} stop={stop} current={columns*current}

* column wire, off selects and holds
cwire col vss {1.4p*columns}
xoff_select col vss col vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 m={479*columns} ad=2.32 as=0 pd=17.16 ps=0
xhold col vss sky130_fd_pr__cap_mim_m3_1 W=11.05 L=11.05 MF={4*columns} m={4*columns}

* reset drain line and its flush
cwire_vrd vrd vss {1.4p*columns}
xoff_reset vrd vss array_diode vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 m={479*columns} ad=0.29 as=0.29 pd=2.58 ps=2.58
xarray_diode vss array_diode sky130_fd_pr__photodiode area={47900*columns} perim={19160*columns}
xpullup vrd flush vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 m={columns} ad=1.16 as=2.32 pd=8.58 ps=17.16
xpulldown vrd flush vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 m={columns} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlevel vdd vdd vrd vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 m={columns} ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink col flush vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 m={columns} ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* column load, 5 uA a column
ireference vdd mirror 1u
xdiode mirror mirror vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload col mirror vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 m={5*columns} ad=1.16 as=1.16 pd=8.58 ps=8.58

* clamp and its switch
xclamp vdd vclamp clamp_source vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 m={columns} ad=2.9 as=4.35 pd=21.16 ps=31.74
xswitch clamp_source ae_en col vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 m={columns} ad=1.16 as=2.32 pd=8.58 ps=17.16

* the slices' wires of the lines they share
cwire_ae_en ae_en vss {6f*columns}
cwire_flush flush vss {6f*columns}
cwire_vclamp vclamp vss {6f*columns}
.ends

vrst_edge rst_edge_in 0 pulse(0 {vdd} {t0+trst} {tr} {tr} {trst_end-trst} {tl})
xbrst_edge rst_edge_in 0 0 vdd_dig vdd_dig rst_edge sky130_fd_sc_hd__buf_16
xbae_en_edge ae_en_in 0 0 vdd_dig vdd_dig ae_en_edge sky130_fd_sc_hd__buf_16
xbflush_edge flush_in 0 0 vdd_dig vdd_dig flush_edge sky130_fd_sc_hd__buf_16
xedge_eclipsed vclamp ae_en_edge flush_edge rst_edge vdd 0 edge_columns columns=159
+ start={t0} stop={t0+6*tl} current={eclipse_current}
xedge_switched vclamp ae_en_edge flush_edge rst_edge vdd 0 edge_columns columns=160
+ start={t0+4*tl} stop={t0+5*tl} current={eclipse_current}

.ic v(xeclipsed.diode0)={dark_start} v(diode_eclipsed)={dark_start} v(xeclipsed.diode2)={dark_start}
+ v(xfull_scale.diode0)={dark_start} v(diode_full_scale)={dark_start} v(xfull_scale.diode2)={dark_start}
+ v(xsaturated.diode0)={dark_start} v(diode_saturated)={dark_start} v(xsaturated.diode2)={dark_start}
+ v(xedge_eclipsed.diode)={dark_start} v(xedge_switched.diode)={dark_start}
.tran 1n {t0+5*tl+tshr_open+0.2u}

.control
set num_threads=1
save v(out_sig_eclipsed) v(out_rst_eclipsed) v(out_sig_full_scale) v(out_rst_full_scale)
+ v(out_sig_saturated) v(out_rst_saturated) v(diode_full_scale) v(col_eclipsed) v(col_full_scale)
+ i(vdrain_full_scale) @m.xfull_scale.xcolumn.xslice.xclamp.xclamp.msky130_fd_pr__nfet_01v8_lvt[id] v(vclamp)
run

* double-sampled outputs of row 1 and of row 2 after it, read in the hold
let test_read = t0 + 4*tl + tshr_open + read
let next_read = t0 + 5*tl + tshr_open + read
let eclipsed = v(out_rst_eclipsed) - v(out_sig_eclipsed)
let full_scale = v(out_rst_full_scale) - v(out_sig_full_scale)
let saturated = v(out_rst_saturated) - v(out_sig_saturated)
meas tran eclipsed_v find eclipsed at=$&test_read
meas tran saturated_v find saturated at=$&test_read
meas tran full_scale_v find full_scale at=$&test_read
meas tran after_eclipsed_v find eclipsed at=$&next_read
meas tran after_saturated_v find saturated at=$&next_read
meas tran after_full_scale_v find full_scale at=$&next_read

* full-scale output, the full-scale pixel's output taken to a 250 mV photodiode swing
let signal_open = t0 + 4*tl + tshs_open
let reset_open = t0 + 4*tl + tshr_open
meas tran swing_signal_v find v(diode_full_scale) at=$&signal_open
meas tran swing_reset_v find v(diode_full_scale) at=$&reset_open
let swing_mv = 1e3*(swing_reset_v - swing_signal_v)
let full_scale_output_mv = 1e3*full_scale_v*250/swing_mv
let eclipsed_mv = 1e3*eclipsed_v
let saturated_mv = 1e3*saturated_v
let smaller_mv = eclipsed_mv
if saturated_mv < smaller_mv
  let smaller_mv = saturated_mv
end
let eclipse_ratio = smaller_mv/full_scale_output_mv
print swing_mv full_scale_output_mv eclipsed_mv saturated_mv eclipse_ratio

* the line after, against the same line after the full-scale one
let after_eclipsed_mv = 1e3*abs(after_eclipsed_v - after_full_scale_v)
let after_saturated_only_mv = 1e3*abs(after_saturated_v - after_full_scale_v)
let after_saturated_mv = after_eclipsed_mv
if after_saturated_only_mv > after_saturated_mv
  let after_saturated_mv = after_saturated_only_mv
end
print after_eclipsed_mv after_saturated_only_mv after_saturated_mv

* clamp share of the load at the reset sample after the full-scale frame, the lowest normal reset level
let clamp = @m.xfull_scale.xcolumn.xslice.xclamp.xclamp.msky130_fd_pr__nfet_01v8_lvt[id]
let pixel = i(vdrain_full_scale)
let share = 100*clamp/(clamp + pixel)
let clamp_current = 1e9*clamp
meas tran clamp_na find clamp_current at=$&reset_open
meas tran clamp_pct find share at=$&reset_open
meas tran reset_column_v find v(col_full_scale) at=$&reset_open
meas tran signal_column_eclipsed_v find v(col_eclipsed) at=$&signal_open

* vclamp at the reset-sample openings of line 3 (every other column dark) and line 4 (wide eclipse),
* against its level at the end of line 2's hold
let alternate_open = t0 + 3*tl + tshr_open
let quiet = t0 + 3*tl
meas tran vclamp_quiet_v find v(vclamp) at=$&quiet
meas tran vclamp_alternate_v find v(vclamp) at=$&alternate_open
meas tran vclamp_wide_v find v(vclamp) at=$&reset_open
let vclamp_error_alternate_mv = 1e3*(vclamp_alternate_v - vclamp_quiet_v)
let vclamp_error_wide_mv = 1e3*(vclamp_wide_v - vclamp_quiet_v)
print vclamp_error_alternate_mv vclamp_error_wide_mv

* vclamp at the first reset-sample opening after the wake, against line 3, which has the same image
let wake_open = t0 + tshr_open
meas tran vclamp_wake_v find v(vclamp) at=$&wake_open
let vclamp_wake_mv = 1e3*abs(vclamp_wake_v - vclamp_alternate_v)
print vclamp_wake_mv
.endc
.end
