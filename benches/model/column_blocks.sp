* model block runs: pixel follower into its column, load current and column capacitance
.include spice/zebcolumn.spice
.include benches/include/column_bench.sp

.param push=50n load_step=50n step=0.2 tstep=0.3u
.csparam sweep_start={vdd-1.1}
.csparam sweep_stop={vdd}
.csparam push={push}
.csparam load_step={load_step}
.csparam step={step}
.csparam charge_start={tstep-50n}
.csparam charge_stop={tstep+0.95u}

vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd}
vlow low 0 0
* clamp level of the array
xclamp vclamp 0 vdd 0 array_clamp

vref_hi ref_hi 0 0.7
vref_lo ref_lo 0 0.5

* selected pixel with its photodiode held, the column loaded as in the array
vdiode diode 0 {vdd-0.5}
vdrain drain 0 {vdd}
vsel sel 0 {vdd}
ipush 0 col 0
xbias_legs ibias_n ibias_p vdd vdd 0 bias_legs
xpix diode low sel col vrd drain 0 pixel3t
xcolumn col low low low low low low low low low low low low low low
+ ibias_n ibias_p ref_hi ref_lo vclamp out_sig out_rst low low low vrd vdd 0 column_bench

* a second column with its load off and no pixel selected, stepped for its capacitance
vforce forced 0 dc 0.4 pwl(0 0.4 {tstep} 0.4 {tstep+2n} {0.4+step})
xbias_legs_off ibias_n_off ibias_p_off vdd vdd 0 bias_legs
xpix_off diode_off low low forced vrd_off vdd 0 pixel3t
vdiode_off diode_off 0 {vdd-0.5}
xcolumn_off forced low low low vdd low low low low low low low low low low
+ ibias_n_off ibias_p_off ref_hi ref_lo vclamp out_sig_off out_rst_off low low low vrd_off vdd 0 column_bench

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* pixel transfer and load current, then with a small push into the column and a larger load
* The mirror gate is read inside the load, since the pin sits behind the load's series switch.
dc vdiode $&sweep_start $&sweep_stop 0.005
let mirror_gate = v(xcolumn.xslice.xload.mirror)
wrdata pixel_transfer.dat v(col) i(vdrain) mirror_gate
alter ipush dc = $&push
dc vdiode $&sweep_start $&sweep_stop 0.005
let mirror_gate = v(xcolumn.xslice.xload.mirror)
wrdata pixel_push.dat v(col) i(vdrain) mirror_gate
alter ipush dc = 0
alter i.xbias_legs.ireference_n dc = 1.05u
dc vdiode $&sweep_start $&sweep_stop 0.005
let mirror_gate = v(xcolumn.xslice.xload.mirror)
wrdata pixel_load_step.dat v(col) i(vdrain) mirror_gate
echo block push 0 $&push
echo block load_reference_step 0 50e-9

* column capacitance, load off and every select open
tran 1n 1.3u
meas tran charge_column integ i(vforce) from=$&charge_start to=$&charge_stop
echo block charge_column 0.5 $&charge_column
echo block column_step 0.5 $&step
quit
.endc
.end
