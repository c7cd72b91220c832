* line timing, 2 us hold
.param tl=4.62u t0=2u tr=0.2n
.param tshs=40n tshs_open=1.04u trst=1.08u trst_end=1.58u tshr=1.62u tshr_open=2.62u
.param tflush=0.1u tae={trst+tflush+40n} tae_end={tshr_open+20n}
.param tref=6u

* Every photodiode starts below its reset level, so the first-pass reset at the run's own corner sets it.
* Row 1 is full scale: its photodiode swings 300 to 350 mV below its reset level, past the 250 mV signal
* range, so the column reaches the lowest level of its range.
.param dark_start={vdd-0.6} iphoto=2.2n

vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd}
vlow low 0 0

* dut phases: rows 0, 1, 2 read twice, the first pass unmeasured
vsel0 sel0_in 0 pwl(0 0 {t0} 0 {t0+tr} {vdd} {t0+tl} {vdd} {t0+tl+tr} 0
+ {t0+3*tl} 0 {t0+3*tl+tr} {vdd} {t0+4*tl} {vdd} {t0+4*tl+tr} 0)
vsel1 sel1_in 0 pwl(0 0 {t0+tl} 0 {t0+tl+tr} {vdd} {t0+2*tl} {vdd} {t0+2*tl+tr} 0
+ {t0+4*tl} 0 {t0+4*tl+tr} {vdd} {t0+5*tl} {vdd} {t0+5*tl+tr} 0)
vsel2 sel2_in 0 pwl(0 0 {t0+2*tl} 0 {t0+2*tl+tr} {vdd} {t0+3*tl} {vdd} {t0+3*tl+tr} 0
+ {t0+5*tl} 0 {t0+5*tl+tr} {vdd} {t0+6*tl} {vdd} {t0+6*tl+tr} 0)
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

* reference phases: column k reads row k only, its windows closed tref before the dut's openings
.param tm0={t0+3*tl} tm1={t0+4*tl} tm2={t0+5*tl}
.csparam t0={t0}
.csparam tl={tl}
.csparam tshs_open={tshs_open}
vrsel0 rsel0_in 0 pwl(0 0 {t0} 0 {t0+tr} {vdd} {t0+tl} {vdd} {t0+tl+tr} 0
+ {tm0+tshs_open-tref-40n} 0 {tm0+tshs_open-tref-40n+tr} {vdd} {tm0+tshs_open+0.5u} {vdd} {tm0+tshs_open+0.5u+tr} 0)
vrsel1 rsel1_in 0 pwl(0 0 {t0+tl} 0 {t0+tl+tr} {vdd} {t0+2*tl} {vdd} {t0+2*tl+tr} 0
+ {tm1+tshs_open-tref-40n} 0 {tm1+tshs_open-tref-40n+tr} {vdd} {tm1+tshs_open+0.5u} {vdd} {tm1+tshs_open+0.5u+tr} 0)
vrsel2 rsel2_in 0 pwl(0 0 {t0+2*tl} 0 {t0+2*tl+tr} {vdd} {t0+3*tl} {vdd} {t0+3*tl+tr} 0
+ {tm2+tshs_open-tref-40n} 0 {tm2+tshs_open-tref-40n+tr} {vdd} {tm2+tshs_open+0.5u} {vdd} {tm2+tshs_open+0.5u+tr} 0)
vrshs0 rshs0_in 0 pwl(0 0 {tm0+tshs_open-tref} 0 {tm0+tshs_open-tref+tr} {vdd} {tm0+tshs_open} {vdd} {tm0+tshs_open+tr} 0)
vrshs1 rshs1_in 0 pwl(0 0 {tm1+tshs_open-tref} 0 {tm1+tshs_open-tref+tr} {vdd} {tm1+tshs_open} {vdd} {tm1+tshs_open+tr} 0)
vhold_a hold_a_in 0 pwl(0 0 {tm0+tshr_open-tref} 0 {tm0+tshr_open-tref+tr} {vdd} {tm0+tshr_open} {vdd} {tm0+tshr_open+tr} 0)
vhold_b hold_b_in 0 pwl(0 0 {tm1+tshr_open-tref} 0 {tm1+tshr_open-tref+tr} {vdd} {tm1+tshr_open} {vdd} {tm1+tshr_open+tr} 0)
vhold_c hold_c_in 0 pwl(0 0 {tm2+tshr_open-tref} 0 {tm2+tshr_open-tref+tr} {vdd} {tm2+tshr_open} {vdd} {tm2+tshr_open+tr} 0)
vrshs2 rshs2_in 0 pwl(0 0 {tm2+tshs_open-tref} 0 {tm2+tshs_open-tref+tr} {vdd} {tm2+tshs_open} {vdd} {tm2+tshs_open+tr} 0)
* The reference next stages sample in lines 0 and 1 only, so that none of their edges falls in the
* reference windows, which follow one another from line 2 to the last reading.
vrnext rnext_in 0 pulse(0 {vdd} {t0+tshr_open+0.2u} {tr} {tr} 1.6u {tl} 2)

* kit buffers for every phase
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
xbrsel0 rsel0_in 0 0 vdd_dig vdd_dig rsel0 sky130_fd_sc_hd__buf_2
xbrsel1 rsel1_in 0 0 vdd_dig vdd_dig rsel1 sky130_fd_sc_hd__buf_2
xbrsel2 rsel2_in 0 0 vdd_dig vdd_dig rsel2 sky130_fd_sc_hd__buf_2
xbrshs0 rshs0_in 0 0 vdd_dig vdd_dig rshs0 sky130_fd_sc_hd__buf_2
xbrshs1 rshs1_in 0 0 vdd_dig vdd_dig rshs1 sky130_fd_sc_hd__buf_2
xbrshs2 rshs2_in 0 0 vdd_dig vdd_dig rshs2 sky130_fd_sc_hd__buf_2
xbhold_a hold_a_in 0 0 vdd_dig vdd_dig hold_a sky130_fd_sc_hd__buf_2
xbhold_b hold_b_in 0 0 vdd_dig vdd_dig hold_b sky130_fd_sc_hd__buf_2
xbhold_c hold_c_in 0 0 vdd_dig vdd_dig hold_c sky130_fd_sc_hd__buf_2
xbrnext rnext_in 0 0 vdd_dig vdd_dig rnext sky130_fd_sc_hd__buf_2
xbrnext_b rnext 0 0 vdd_dig vdd_dig rnext_b sky130_fd_sc_hd__inv_2

* dut column: dark, bright, dark
xpix0 diode0 rst0 sel0 col vrd vdd 0 pixel3t
xpix1 diode1 rst1 sel1 col vrd vdd 0 pixel3t
xpix2 diode2 rst2 sel2 col vrd vdd 0 pixel3t
xdiode0 diode0 0 photodiode
xdiode1 diode1 0 photodiode
xdiode2 diode2 0 photodiode
iphoto1 diode1 0 pwl(0 0 {t0+tl+trst_end+0.1u} 0 {t0+tl+trst_end+0.1u+10n} {iphoto} {tm1+tshs_open-tref-0.2u} {iphoto} {tm1+tshs_open-tref-0.2u+10n} 0)
xbias_legs ibias_n ibias_p vdd vdd 0 bias_legs
xdut col shs shr ae_en ibias_n ibias_p ref_hi ref_lo vclamp out_sig out_rst next next_b flush vrd vdd 0 acquire_column
vref_hi ref_hi 0 0.7
vref_lo ref_lo 0 0.5

* reference columns, one a row
xrpix0 rdiode0 rst0 rsel0 rcol0 rvrd0 vdd 0 pixel3t
xrpix1 rdiode1 rst1 rsel1 rcol1 rvrd1 vdd 0 pixel3t
xrpix2 rdiode2 rst2 rsel2 rcol2 rvrd2 vdd 0 pixel3t
xrdiode0 rdiode0 0 photodiode
xrdiode1 rdiode1 0 photodiode
xrdiode2 rdiode2 0 photodiode
irphoto1 rdiode1 0 pwl(0 0 {t0+tl+trst_end+0.1u} 0 {t0+tl+trst_end+0.1u+10n} {iphoto} {tm1+tshs_open-tref-0.2u} {iphoto} {tm1+tshs_open-tref-0.2u+10n} 0)
xbias_legs0 ribias_n0 ribias_p0 vdd vdd 0 bias_legs
xbias_legs1 ribias_n1 ribias_p1 vdd vdd 0 bias_legs
xbias_legs2 ribias_n2 ribias_p2 vdd vdd 0 bias_legs
xref0 rcol0 rshs0 low ae_en ribias_n0 ribias_p0 ref_hi ref_lo vclamp rout_sig0 rout_rst0 rnext rnext_b flush rvrd0
+ vdd 0 acquire_column
xref1 rcol1 rshs1 low ae_en ribias_n1 ribias_p1 ref_hi ref_lo vclamp rout_sig1 rout_rst1 rnext rnext_b flush rvrd1
+ vdd 0 acquire_column
xref2 rcol2 rshs2 low ae_en ribias_n2 ribias_p2 ref_hi ref_lo vclamp rout_sig2 rout_rst2 rnext rnext_b flush rvrd2
+ vdd 0 acquire_column

.ic v(diode0)={dark_start} v(diode1)={dark_start} v(diode2)={dark_start}
+ v(rdiode0)={dark_start} v(rdiode1)={dark_start} v(rdiode2)={dark_start}
.tran 1n {t0+6*tl}

* reset-sample references: cores on a buffered copy of the dut column, which leaves the pixel's
* reset undisturbed, since a hold closed across the soft reset would load it
* Each core follows one row, so that the dark drift it takes out is that row's own. An unselected
* photodiode rises as its follower's source charges up and no longer drifts with the selected one.
ecopy col_copy_in 0 col 0 1
rcopy col_copy_in col_copy 7k
ccopy col_copy 0 0.5p
ibias_pa ibias_pa 0 4u
ibias_pb ibias_pb 0 4u
ibias_pc ibias_pc 0 4u
xhold_a col_copy low hold_a ibias_pa low hout_sig_a hout_rst_a vdd 0 readout_core
xhold_b col_copy low hold_b ibias_pb low hout_sig_b hout_rst_b vdd 0 readout_core
xhold_c col_copy low hold_c ibias_pc low hout_sig_c hout_rst_c vdd 0 readout_core
xnext_a hout_rst_a rnext rnext_b vdd 0 next_stage
xnext_b hout_rst_b rnext rnext_b vdd 0 next_stage
xnext_c hout_rst_c rnext rnext_b vdd 0 next_stage
