v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica of the pixel reset, lvt 1/0.15, gate and drain at vdd} 260 -150 0 0 0.25 0.25 {}
T {at 4 uA it sits about 6.5 n vt below its level at the} 260 -125 0 0 0.25 0.25 {}
T {few nA that end a soft reset, a drop that grows with temperature} 260 -100 0 0 0.25 0.25 {}
T {sink 4/4, four units on a 1 uA diode, 4 uA} 260 40 0 0 0.25 0.25 {}
T {saturated down to a 0.5 V vclamp} 260 65 0 0 0.25 0.25 {}
T {mim 22.2 x 22.2, about 1 pF, holds vclamp} 560 -60 0 0 0.25 0.25 {}
T {against the column kicks of the array} 560 -35 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -120 0 0 {name=replica
W=1
L=0.15
nf=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -100 60 0 1 {name=diode
W=4
L=4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=sink1
W=4
L=4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=sink2
W=4
L=4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=sink3
W=4
L=4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=sink4
W=4
L=4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -40 0 0 {name=hold model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -120 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 220 -120 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 -90 0 1 {name=l4 lab=vclamp}
C {lab_pin.sym} -120 30 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} -80 60 0 1 {name=l6 lab=ibias}
C {lab_pin.sym} -120 60 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -120 90 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=vclamp}
C {lab_pin.sym} -20 60 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 20 60 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 90 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 120 30 0 1 {name=l13 lab=vclamp}
C {lab_pin.sym} 80 60 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 120 60 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 120 90 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 220 30 0 1 {name=l17 lab=vclamp}
C {lab_pin.sym} 180 60 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 220 60 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 90 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 320 30 0 1 {name=l21 lab=vclamp}
C {lab_pin.sym} 280 60 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 320 60 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 90 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 520 -70 0 0 {name=l25 lab=vclamp}
C {lab_pin.sym} 520 -10 0 0 {name=l26 lab=vss}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=ibias}
C {opin.sym} -300 -160 0 0 {name=p2 lab=vclamp}
C {iopin.sym} -300 -280 2 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -240 2 0 {name=p4 lab=vss}
