* test references for the string, set from a replica of the dark column

* The dark column level moves by several hundred millivolts over the corners, so fixed references would
* leave the signal range at one end or the other. The replica pixel stays selected and gets a flushed
* reset once a line, in the hold, on a column of the array's capacitance, since the column's rise after
* the flush couples into the photodiode. It then sits where a dark pixel read every line sits. Its
* reset steps and dark-current drift move both references together and fall outside the sample windows,
* which leaves the span and the levels' differences unchanged.
.subckt test_references ref_hi ref_lo vdd vdd_dig vss

* dark pixel, flushed and reset in every line's hold
vpulse pulse vss pulse(0 {vdd} 0.1u 0.2n 0.2n 0.5u 4.62u)
xbuffer pulse vss vss vdd_dig vdd_dig reset sky130_fd_sc_hd__buf_2
vflush_pulse flush_pulse vss pulse(0 {vdd} 0.1u 0.2n 0.2n 0.1u 4.62u)
xflush_buffer flush_pulse vss vss vdd_dig vdd_dig flush sky130_fd_sc_hd__buf_2
xdrain flush replica vrd vdd vss reset_drain
xpixel diode reset vdd replica vrd vdd vss pixel3t
xphotodiode diode vss photodiode

* column sink, 5 uA from a 1 uA reference
ireference vdd bias 1u
xmirror bias bias vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink replica bias vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
creplica replica vss 6p

* references, 100 mV and 190 mV below the replica, inside the 200 mV column swing of a 250 mV signal
* A pixel reset once from a low level sits 50 to 80 mV below the replica, so ref_hi keeps below both.
bhigh high vss v=v(replica,vss)-0.10
rhigh high ref_hi 1k
blow low vss v=v(replica,vss)-0.19
rlow low ref_lo 1k

.ends
