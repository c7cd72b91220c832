v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unit nfet 4/4, one diode and five sinks} 220 -230 0 0 0.25 0.25 {}
T {1 uA in, 5 uA out} 220 -205 0 0 0.25 0.25 {}
T {vdsat near 0.1 V, saturated down to a 0.15 V column} 220 -180 0 0 0.25 0.25 {}
T {L held at 4 um so the gate wakes quickly} 220 -155 0 0 0.25 0.25 {}
T {power down 1/0.15 on the mirror gate} 300 130 0 0 0.25 0.25 {}
T {load_pd grounds the gate while the switch opens ibias_n} 300 155 0 0 0.25 0.25 {}
T {so a reference that stays on carries no current} 300 180 0 0 0.25 0.25 {}
T {series switch, nfet and pfet 2/0.5} -620 -230 0 0 0.25 0.25 {}
T {the nfet carries 1 uA with the diode near 0.6 V} -620 -205 0 0 0.25 0.25 {}
T {drop under 7 mV at every corner} -620 -180 0 0 0.25 0.25 {}
T {L 0.5 keeps its off leakage near 10 pA at ff_hot} -620 -155 0 0 0.25 0.25 {}
T {own inverter for the complementary gate} -620 180 0 0 0.25 0.25 {}
T {0.84/0.5 over 0.42/0.5} -620 205 0 0 0.25 0.25 {}
T {L 0.5 keeps the off pfet near pA at ff_hot} -620 230 0 0 0.25 0.25 {}
N -420 -60 -280 -60 {lab=ibias_n}
N -280 -60 -280 -30 {lab=ibias_n}
N -280 -60 -180 -60 {lab=ibias_n}
N -180 -60 -180 -30 {lab=ibias_n}
N -280 30 -280 60 {lab=mirror}
N -280 60 -180 60 {lab=mirror}
N -180 30 -180 60 {lab=mirror}
N -180 60 -120 60 {lab=mirror}
N -120 60 -120 -60 {lab=mirror}
N -280 230 -280 250 {lab=load_pd_b}
N -280 250 -280 270 {lab=load_pd_b}
N -280 250 -220 250 {lab=load_pd_b}
N -320 200 -320 250 {lab=load_pd}
N -320 250 -320 300 {lab=load_pd}
N -360 250 -320 250 {lab=load_pd}
N -120 -60 20 -60 {lab=mirror}
N 20 -60 20 -30 {lab=mirror}
N 20 -60 100 -60 {lab=mirror}
N 100 -60 100 70 {lab=mirror}
N 60 0 60 70 {lab=mirror}
N 60 70 100 70 {lab=mirror}
N 100 70 160 70 {lab=mirror}
N 160 70 180 70 {lab=mirror}
N 180 0 180 70 {lab=mirror}
N 180 70 300 70 {lab=mirror}
N 300 0 300 70 {lab=mirror}
N 300 70 420 70 {lab=mirror}
N 420 0 420 70 {lab=mirror}
N 420 70 540 70 {lab=mirror}
N 540 0 540 70 {lab=mirror}
N 540 70 660 70 {lab=mirror}
N 660 0 660 70 {lab=mirror}
N 160 70 160 130 {lab=mirror}
N 220 -100 220 -30 {lab=col}
N 340 -100 340 -30 {lab=col}
N 460 -100 460 -30 {lab=col}
N 580 -100 580 -30 {lab=col}
N 700 -100 700 -30 {lab=col}
N 220 -100 340 -100 {lab=col}
N 340 -100 460 -100 {lab=col}
N 460 -100 580 -100 {lab=col}
N 580 -100 700 -100 {lab=col}
N 700 -100 780 -100 {lab=col}
N 0 160 120 160 {lab=load_pd}
C {sky130_fd_pr/nfet_01v8.sym} 40 0 0 1 {name=diode
W=4
L=4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=sink1
W=4
L=4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=sink2
W=4
L=4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=sink3
W=4
L=4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=sink4
W=4
L=4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=sink5
W=4
L=4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 140 160 0 0 {name=powerdown
W=1
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=switchn
W=2
L=0.5
nf=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 2 1 {name=switchp
W=2
L=0.5
nf=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -300 200 0 0 {name=invp
W=0.84
L=0.5
nf=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -300 300 0 0 {name=invn
W=0.42
L=0.5
nf=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -320 0 0 0 {name=l15 lab=load_pd_b}
C {lab_pin.sym} -280 0 0 1 {name=l16 lab=vss}
C {lab_pin.sym} -220 0 0 0 {name=l17 lab=load_pd}
C {lab_pin.sym} -180 0 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} -280 170 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -280 200 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} -280 300 0 1 {name=l21 lab=vss}
C {lab_pin.sym} -280 330 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -220 250 0 1 {name=l23 lab=load_pd_b}
C {lab_pin.sym} -360 250 0 0 {name=l24 lab=load_pd}
C {lab_pin.sym} -120 60 0 1 {name=l25 lab=mirror}
C {lab_pin.sym} 20 0 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 30 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 340 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 460 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 460 30 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 580 0 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 580 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 700 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 700 30 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 160 160 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 160 190 0 1 {name=l14 lab=vss}
C {ipin.sym} -420 -60 0 0 {name=p1 lab=ibias_n}
C {ipin.sym} 0 160 0 0 {name=p2 lab=load_pd}
C {iopin.sym} 780 -100 0 0 {name=p3 lab=col}
C {iopin.sym} -120 -160 2 0 {name=p4 lab=vdd}
C {iopin.sym} -120 -120 2 0 {name=p5 lab=vss}
