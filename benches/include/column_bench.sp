* bench parts around one zebcolumn slice

* photodiode junction, 10 x 10 um
.subckt photodiode diode vss
xjunction vss diode sky130_fd_pr__photodiode area=100 perim=40
.ends

* rest of a 480-row array: off selects and the column wire of a 15 um pixel, 7.2 mm at about 0.2 fF/um
* The selects' column-side diffusion is the outer pair of fingers, and their far side floats with the
* pixel follower in the array, so both terminals sit on col and only the column junction is counted.
.subckt array_stub col vrd vss
xoff_select col vss col vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 m=479 ad=2.32 as=0 pd=17.16 ps=0
cwire col vss 1.4p

* off reset devices of the other rows on vrd, each facing its photodiode, and the 7.2 mm of vrd
* The photodiodes start at the operating point, where each one's leakage balances its off reset device,
* which is where the array rests after a long power-down.
xoff_reset vrd vss array_diode vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 m=479 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarray_diode vss array_diode sky130_fd_pr__photodiode area=47900 perim=19160
cwire_vrd vrd vss 1.4p
.ends

* next stage: a low-vt transmission gate onto 1 pF, closed during the hold
.subckt next_stage in sample sample_b vdd vss
xpass_n in sample held vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass_p in sample_b held vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap held vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
.ends

* one slice with its array, wire and next stage
.subckt column_bench col shs shr pd load_pd test_en ae_en tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ ibias_n ibias_p ref_hi ref_lo vclamp out_sig out_rst next next_b flush vrd vdd vss
xslice col shs shr pd load_pd test_en ae_en tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ ibias_n ibias_p ref_hi ref_lo vclamp out_sig out_rst flush vrd vdd vss zebcolumn
xarray col vrd vss array_stub
xnext_signal out_sig next next_b vdd vss next_stage
xnext_reset out_rst next next_b vdd vss next_stage
.ends

* clamp level of the array, from its own bench reference, which stays on through power-down
.subckt array_clamp vclamp pd vdd vss
ireference vdd ibias 1u
xreference ibias pd vclamp vdd vss clamp_reference
.ends

* bias legs of one column, mirrored from fixed references that stay on through power-down
* The reference diodes draw from vdd_reference, so that a bench can leave out of the column's supply
* the references that a whole array shares.
.subckt bias_legs ibias_n ibias_p vdd vdd_reference vss

* pfet leg into ibias_n, 4/8 keeps it within 0.3 % of 1 uA from 0.4 to 1 V at every corner
ireference_n reference_n vss 1u
xdiode_n reference_n reference_n vdd_reference vdd_reference sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg_n ibias_n reference_n vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nfet leg out of ibias_p, 8/16 keeps it within 1.2 % of 4 uA from 0.4 to 1 V at every corner
ireference_p vdd_reference reference_p 4u
xdiode_p reference_p reference_p vss vss sky130_fd_pr__nfet_01v8 W=8 L=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg_p ibias_p reference_p vss vss sky130_fd_pr__nfet_01v8 W=8 L=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reference gate filters, negligible here; the noise bench raises them to take out the reference's noise
cfilter_n reference_n vdd_reference 1f
cfilter_p reference_p vss 1f
.ends
