* bench parts around one zebcolumn slice

* photodiode junction, 10 x 10 um
.subckt photodiode diode vss
xjunction vss diode sky130_fd_pr__photodiode area=100 perim=40
.ends

* rest of a 480-row array: off selects and the column wire of a 15 um pixel, 7.2 mm at about 0.2 fF/um
* The selects' column-side diffusion is the outer pair of fingers, and their far side floats with the
* pixel follower in the array, so both terminals sit on col and only the column junction is counted.
.subckt array_stub col vss
xoff_select col vss col vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 m=479 ad=2.32 as=0 pd=17.16 ps=0
cwire col vss 1.4p
.ends

* next stage: a low-vt transmission gate onto 1 pF, closed during the hold
.subckt next_stage in sample sample_b vdd vss
xpass_n in sample held vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass_p in sample_b held vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap held vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
.ends

* one slice with its array, wire and next stage
.subckt column_bench col shs shr pd load_pd test_en ae_en tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ ibias_n ibias_p ref_hi ref_lo vclamp out_sig out_rst next next_b vdd vss
xslice col shs shr pd load_pd test_en ae_en tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ ibias_n ibias_p ref_hi ref_lo vclamp out_sig out_rst vdd vss zebcolumn
xarray col vss array_stub
xnext_signal out_sig next next_b vdd vss next_stage
xnext_reset out_rst next next_b vdd vss next_stage
.ends

* clamp level of the array, from its own bench reference
.subckt array_clamp vclamp vdd vss
ireference vdd ibias 1u
xreference ibias vclamp vdd vss clamp_reference
.ends
