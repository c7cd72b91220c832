v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-up 8/0.15, vrd back at vdd within about 10 ns} -120 -260 0 0 0.25 0.25 {}
T {on the array's 2 pF, well before the soft part of the reset} -120 -235 0 0 0.25 0.25 {}
T {flush low holds vrd at vdd, power-down included} -120 -210 0 0 0.25 0.25 {}
T {level lvt 4/0.15 from vdd, against the 0.42/0.5 pull-down} 200 -150 0 0 0.25 0.25 {}
T {puts the flush level one lvt threshold below vdd, 0.25 to 0.45 V} 200 -125 0 0 0.25 0.25 {}
T {under the soft-reset level at every corner, so the reset device} 200 -100 0 0 0.25 0.25 {}
T {conducts hard and the pixel followers stay on} 200 -75 0 0 0.25 0.25 {}
T {column sink 0.42/0.5, tens of uA in the flush, brings col down} 460 110 0 0 0.25 0.25 {}
T {to the follower's level from any line before} 460 135 0 0 0.25 0.25 {}
N -120 0 -20 0 {lab=flush}
N -20 -60 -20 0 {lab=flush}
N -20 0 -20 60 {lab=flush}
N 20 -30 20 0 {lab=vrd}
N 20 0 20 30 {lab=vrd}
N 20 0 140 0 {lab=vrd}
N 300 -30 300 0 {lab=vrd}
N 140 0 300 0 {lab=vrd}
N 520 -60 520 30 {lab=col}
N 520 -60 620 -60 {lab=col}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=pullup
W=8
L=0.15
nf=2
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=pulldown
W=0.42
L=0.5
nf=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 -60 0 0 {name=level
W=4
L=0.15
nf=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=sink
W=0.42
L=0.5
nf=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 60 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 90 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 300 -90 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 260 -60 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 300 -60 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 480 60 0 0 {name=l8 lab=flush}
C {lab_pin.sym} 520 60 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 520 90 0 1 {name=l10 lab=vss}
C {ipin.sym} -120 0 0 0 {name=p1 lab=flush}
C {iopin.sym} 140 0 0 0 {name=p2 lab=vrd}
C {iopin.sym} 620 -60 0 0 {name=p5 lab=col}
C {iopin.sym} -120 -160 2 0 {name=p3 lab=vdd}
C {iopin.sym} -120 -120 2 0 {name=p4 lab=vss}
