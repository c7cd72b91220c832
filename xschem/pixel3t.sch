v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reset lvt 1/0.15 for a soft reset} 50 40 0 0 0.25 0.25 {}
T {drain on the column's vrd line, pulled low to flush} 50 90 0 0 0.25 0.25 {}
T {dark column stays 0.40 to 0.58 V at ss cold} 50 65 0 0 0.25 0.25 {}
T {follower lvt 20/0.5 nf 4} 460 110 0 0 0.25 0.25 {}
T {dark column near 0.45 V at ss cold, 5 uA, leaving the clamp its window} 460 135 0 0 0.25 0.25 {}
T {select 8/0.15 nf 2, drop nearly flat over the signal range at ff hot (inl)} 460 265 0 0 0.25 0.25 {}
N -120 -120 320 -120 {lab=vdd}
N -120 -60 20 -60 {lab=vrd}
N 20 -60 20 -30 {lab=vrd}
N 320 -120 320 110 {lab=vdd}
N -120 0 -20 0 {lab=rst}
N -120 140 20 140 {lab=diode}
N 20 30 20 140 {lab=diode}
N 20 140 280 140 {lab=diode}
N 320 170 320 210 {lab=source}
N 320 210 320 250 {lab=source}
N 180 280 280 280 {lab=sel}
N 320 310 320 360 {lab=col}
N 320 360 420 360 {lab=col}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=reset
W=1
L=0.15
nf=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 140 0 0 {name=follower
W=20
L=0.5
nf=4
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 280 0 0 {name=select
W=8
L=0.15
nf=2
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 320 140 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 320 280 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 320 210 0 1 {name=l4 lab=source}
C {iopin.sym} -120 -120 2 0 {name=p1 lab=vdd}
C {iopin.sym} -120 -80 2 0 {name=p2 lab=vss}
C {iopin.sym} -120 -60 2 0 {name=p7 lab=vrd}
C {ipin.sym} -120 0 0 0 {name=p3 lab=rst}
C {iopin.sym} -120 140 2 0 {name=p4 lab=diode}
C {ipin.sym} 180 280 0 0 {name=p5 lab=sel}
C {opin.sym} 420 360 0 0 {name=p6 lab=col}
