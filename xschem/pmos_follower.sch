v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current source, two pfet 10/1 units on vbp} 320 -170 0 0 0.25 0.25 {}
T {8 uA, vdsat near 0.1 V under the 0.15 V bound} 320 -145 0 0 0.25 0.25 {}
T {L at most 1 um for a fast wake} 320 -120 0 0 0.25 0.25 {}
T {follower lvt 64/2 nf 8 in its own n-well} 240 10 0 0 0.25 0.25 {}
T {bulk tied to source} 240 35 0 0 0.25 0.25 {}
T {128 um2 of gate, sized by the offset budget} 240 60 0 0 0.25 0.25 {}
T {low vt leaves headroom for the current source} 240 85 0 0 0.25 0.25 {}
N -160 -220 80 -220 {lab=vbp}
N 80 -220 80 -120 {lab=vbp}
N 20 -120 80 -120 {lab=vbp}
N 80 -120 140 -120 {lab=vbp}
N -20 -90 -20 -40 {lab=out}
N 180 -90 180 -40 {lab=out}
N -20 -40 80 -40 {lab=out}
N 80 -40 180 -40 {lab=out}
N 180 -40 260 -40 {lab=out}
N 80 -40 80 10 {lab=out}
N 80 10 80 40 {lab=out}
N -60 40 40 40 {lab=in}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 1 {name=source1
W=10
L=1
nf=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 160 -120 0 0 {name=source2
W=10
L=1
nf=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 40 0 0 {name=follower
W=64
L=2
nf=8
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -20 -150 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 180 -150 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 180 -120 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 80 70 0 1 {name=l5 lab=vss}
C {ipin.sym} -160 -220 0 0 {name=p1 lab=vbp}
C {ipin.sym} -60 40 0 0 {name=p2 lab=in}
C {opin.sym} 260 -40 0 0 {name=p3 lab=out}
C {iopin.sym} -160 -300 2 0 {name=p4 lab=vdd}
C {iopin.sym} -160 -260 2 0 {name=p5 lab=vss}
