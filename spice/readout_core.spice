* readout_core: signal and reset sample-and-holds with their pmos followers

.subckt readout_core col shs shr ibias_p pd out_sig out_rst vdd vss

* sample-and-holds
xsample_signal col hold_s shs vdd vss sample_hold
xsample_reset col hold_r shr vdd vss sample_hold

* followers
xfollower_signal hold_s out_sig ibias_p vdd vss pmos_follower
xfollower_reset hold_r out_rst ibias_p vdd vss pmos_follower

* bias diode, one unit against two in each follower source (4 uA in, 8 uA out)
xbias ibias_p ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* power-down pulls vbp to vdd
xpd_inverter_p pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpd_inverter_n pd_b pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias_off ibias_p pd_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
