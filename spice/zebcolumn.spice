* zebcolumn: one column slice

.subckt zebcolumn col shs shr pd load_pd test_en ae_en tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ ibias_n ibias_p ref_hi ref_lo vclamp out_sig out_rst flush vrd vdd vss
xload col ibias_n load_pd vdd vss column_load
xlevels ref_hi ref_lo tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 test_en col vdd vss test_levels
xcore col shs shr vbp pd out_sig out_rst vdd vss readout_core
xclamp ae_en vclamp col vdd vss eclipse_clamp

* the flush sets the reset drains and the column to one level, so no line leaves a trace in the next reset
xdrain flush col vrd vdd vss reset_drain

* pd opens ibias_p from the core's bias diode, which the core's own power-down holds at vdd
xbias_switch ibias_p vbp pd vdd vss bias_switch

* estimated wire loads of the slice, a 20 um column pitch and about 0.2 fF/um of metal 2
* tap and enable lines cross the slice; the mirror gate and bias lines run down the load's five sinks
cwire_tap0 tap0 vss 6f
cwire_tap1 tap1 vss 6f
cwire_tap2 tap2 vss 6f
cwire_tap3 tap3 vss 6f
cwire_tap4 tap4 vss 6f
cwire_tap5 tap5 vss 6f
cwire_tap6 tap6 vss 6f
cwire_tap7 tap7 vss 6f
cwire_test_en test_en vss 6f
cwire_ae_en ae_en vss 6f
cwire_flush flush vss 6f
cwire_vclamp vclamp vss 6f
cwire_ref_hi ref_hi vss 6f
cwire_ref_lo ref_lo vss 6f
cwire_mirror ibias_n vss 20f
cwire_bias ibias_p vss 10f
cwire_out_sig out_sig vss 15f
cwire_out_rst out_rst vss 15f
.ends
