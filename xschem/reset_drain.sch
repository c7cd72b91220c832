v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-down 4/0.15, takes vrd and the row's photodiodes} 60 110 0 0 0.25 0.25 {}
T {to ground within about 10 ns on the array's 2 pF} 60 135 0 0 0.25 0.25 {}
T {pull-up 8/0.15, vrd back at vdd within about 20 ns} 60 -135 0 0 0.25 0.25 {}
T {at ss_cold, well before the soft part of the reset} 60 -110 0 0 0.25 0.25 {}
T {flush low holds vrd at vdd, power-down included} 60 -85 0 0 0.25 0.25 {}
T {column discharge 2/0.15, col to ground within the flush} 300 110 0 0 0.25 0.25 {}
T {so the pixel follower starts every soft part from one column level} 300 135 0 0 0.25 0.25 {}
N -120 0 -20 0 {lab=flush}
N -20 -60 -20 0 {lab=flush}
N -20 0 -20 60 {lab=flush}
N 20 -30 20 0 {lab=vrd}
N 20 0 20 30 {lab=vrd}
N 20 0 140 0 {lab=vrd}
N 360 -60 360 30 {lab=col}
N 360 -60 460 -60 {lab=col}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=pullup
W=8
L=0.15
nf=2
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=pulldown
W=4
L=0.15
nf=2
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 340 60 0 0 {name=discharge
W=2
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 60 0 0 {name=l5 lab=flush}
C {lab_pin.sym} 360 60 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 360 90 0 1 {name=l7 lab=vss}
C {iopin.sym} 460 -60 0 0 {name=p5 lab=col}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 60 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 90 0 1 {name=l4 lab=vss}
C {ipin.sym} -120 0 0 0 {name=p1 lab=flush}
C {iopin.sym} 140 0 0 0 {name=p2 lab=vrd}
C {iopin.sym} -120 -160 2 0 {name=p3 lab=vdd}
C {iopin.sym} -120 -120 2 0 {name=p4 lab=vss}
