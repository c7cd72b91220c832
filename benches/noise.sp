* noise: read noise of the double-sampled output, estimated from .noise
.include $ROOT/spice/zebcolumn.spice
.include $ROOT/spice/readout_core.spice
.include $ROOT/benches/include/column_bench.sp

* Every photodiode starts below its reset level, and the dark level is taken from a replica pixel after
* one unmeasured reset at the run's own corner.
.param dark_start={vdd-0.6}

vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd}
vlow low 0 0

* phases at their levels while the signal sample tracks
vsel sel_in 0 {vdd}
vshs shs_in 0 {vdd}
vnext next_in 0 {vdd}
xbsel sel_in 0 0 vdd_dig vdd_dig sel sky130_fd_sc_hd__buf_2
xbrst low 0 0 vdd_dig vdd_dig rst sky130_fd_sc_hd__buf_2
xbshs shs_in 0 0 vdd_dig vdd_dig shs sky130_fd_sc_hd__buf_2
xbshr low 0 0 vdd_dig vdd_dig shr sky130_fd_sc_hd__buf_2
xbnext next_in 0 0 vdd_dig vdd_dig next sky130_fd_sc_hd__buf_2
xbnext_b next 0 0 vdd_dig vdd_dig next_b sky130_fd_sc_hd__inv_2

* dark pixel
* The photodiode is held through a noiseless 10 meg. Far larger values let the photodiode's dark-current
* shot noise, which is no read noise, into the band (about 240 uV at ff_hot through 1 G).
vdark dark 0 {dark_start} ac 1
rdark dark diode 10meg noisy=0
xpix diode rst sel col vrd vdd 0 pixel3t
xdiode diode 0 photodiode

* replica pixel, reset once
vreplica_reset replica_reset_in 0 pwl(0 0 0.1u 0 0.1002u {vdd} 0.6u {vdd} 0.6002u 0)
xbreplica_reset replica_reset_in 0 0 vdd_dig vdd_dig replica_reset sky130_fd_sc_hd__buf_2
vreplica_flush replica_flush_in 0 pwl(0 0 0.1u 0 0.1002u {vdd} 0.2u {vdd} 0.2002u 0)
xbreplica_flush replica_flush_in 0 0 vdd_dig vdd_dig replica_flush sky130_fd_sc_hd__buf_2
xreplica_drain replica_flush replica_col replica_vrd vdd 0 reset_drain
xreplica replica_diode replica_reset sel replica_col replica_vrd vdd 0 pixel3t
xreplica_diode replica_diode 0 photodiode
ireplica_load replica_col 0 5u
.ic v(replica_diode)={dark_start}

* column, its pins fed from bias legs or, for the split of the noise, from noiseless currents
xbias_legs leg_n leg_p vdd vdd 0 bias_legs
rleg_n leg_n ibias_n 1m noisy=0
rleg_p leg_p ibias_p 1m noisy=0
iideal_n vdd ibias_n dc 0
iideal_p ibias_p 0 dc 0
xdut col shs shr low low low low low low low low low low low low
+ ibias_n ibias_p ref_hi ref_lo vclamp out_sig out_rst next next_b low vrd vdd 0 column_bench
* clamp level of the array
xclamp vclamp 0 vdd 0 array_clamp

vref_hi ref_hi 0 0.7
vref_lo ref_lo 0 0.5

.control
set num_threads=1

* dark level 1 us after the replica's reset
tran 1n 1.6u
meas tran dark_v find v(replica_diode) at=1.6u > /dev/null
alter vdark dc = dark_v
print dark_v

* estimate from .noise: tracking noise where the next stage samples the follower, taken by two
* uncorrelated samples; the follower's wideband noise on out_sig is filtered by that 1 pF sample
noise v(xdut.xnext_signal.held) vdark dec 50 1k 10g
setplot noise1
let track_square = integ(onoise_spectrum^2)
let read_noise_uv = 1e6*sqrt(2*track_square[length(track_square)-1])
print read_noise_uv

* without the noise of the legs' shared reference diodes, which in an array reach every column of a row
alter c.xbias_legs.cfilter_n = 1
alter c.xbias_legs.cfilter_p = 1
noise v(xdut.xnext_signal.held) vdark dec 50 1k 10g
setplot noise3
let track_square = integ(onoise_spectrum^2)
let private_uv = 1e6*sqrt(2*track_square[length(track_square)-1])
alter c.xbias_legs.cfilter_n = 1f
alter c.xbias_legs.cfilter_p = 1f

* with noiseless currents on both pins, as from an ideal reference
alter rleg_n = 1e12
alter rleg_p = 1e12
alter iideal_n dc = 1u
alter iideal_p dc = 4u
noise v(xdut.xnext_signal.held) vdark dec 50 1k 10g
setplot noise5
let track_square = integ(onoise_spectrum^2)
let ideal_uv = 1e6*sqrt(2*track_square[length(track_square)-1])

* parts of the total, as the root of the difference of squares
let bias_pin_noise_uv = sqrt(noise1.read_noise_uv^2 - ideal_uv^2)
let row_noise_uv = sqrt(noise1.read_noise_uv^2 - noise3.private_uv^2)
print bias_pin_noise_uv
print row_noise_uv

* hold kT/C of the two samples for reference, 1 pF
let ktc_uv = 1e6*sqrt(2*boltz*(@rdark[temp]+273.15)/1p)
print ktc_uv
.endc
.end
