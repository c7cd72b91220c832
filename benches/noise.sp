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

* column
xbias_legs ibias_n ibias_p vdd vdd 0 bias_legs
xdut col shs shr low low low low low low low low low low low low
+ ibias_n ibias_p ref_hi ref_lo vclamp out_sig out_rst next next_b low vrd vdd 0 column_bench
* clamp level of the array
xclamp vclamp vdd 0 array_clamp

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

* hold kT/C of the two samples for reference, 1 pF
let ktc_uv = 1e6*sqrt(2*boltz*(@rdark[temp]+273.15)/1p)
print ktc_uv
.endc
.end
