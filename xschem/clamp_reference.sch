v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica, four units of the pixel reset device, lvt 1/0.15, drain at vdd, gate at vdd while on} 580 -190 0 0 0.25 0.25 {}
T {at 4 uA a unit it sits about 6.5 n vt below its level at the} 580 -165 0 0 0.25 0.25 {}
T {few nA that end a soft reset, a drop that grows with temperature} 580 -140 0 0 0.25 0.25 {}
T {four units, 16 uA at the same density, hold vclamp at that level} 580 -115 0 0 0.25 0.25 {}
T {within about 0.1 mV when the reset sample opens beside an edge of clamps} 580 -90 0 0 0.25 0.25 {}
T {sink 4/4, sixteen units on a 1 uA diode, 16 uA} 0 130 0 0 0.25 0.25 {}
T {saturated down to a 0.5 V vclamp, clears the charge that an edge of} 0 155 0 0 0.25 0.25 {}
T {eclipsed clamps lets go as ae_en falls well within the line} 0 180 0 0 0.25 0.25 {}
T {mim 22.2 x 22.2, ten units, about 10 pF, holds vclamp} 840 -60 0 0 0.25 0.25 {}
T {against the column swings of the edge's clamps} 840 -35 0 0 0.25 0.25 {}
T {pd turns the replicas off at their gates, and the sink, still biased,} -300 -420 0 0 0.25 0.25 {}
T {then holds vclamp at vss with no current} -300 -395 0 0 0.25 0.25 {}
T {at release the replicas pull vclamp up with Vgs near vdd} -300 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=invp
W=1
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=invn
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l89 lab=replica_gate}
C {lab_pin.sym} -20 -300 0 0 {name=l90 lab=pd}
C {lab_pin.sym} 20 -230 0 1 {name=l91 lab=replica_gate}
C {lab_pin.sym} 20 -200 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 20 -170 0 1 {name=l93 lab=vss}
C {lab_pin.sym} -20 -200 0 0 {name=l94 lab=pd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -120 0 0 {name=replica1
W=1
L=0.15
nf=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -120 0 0 {name=replica2
W=1
L=0.15
nf=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -120 0 0 {name=replica3
W=1
L=0.15
nf=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -120 0 0 {name=replica4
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
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=sink5
W=4
L=4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=sink6
W=4
L=4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=sink7
W=4
L=4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 60 0 0 {name=sink8
W=4
L=4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=sink9
W=4
L=4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=sink10
W=4
L=4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=sink11
W=4
L=4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1100 60 0 0 {name=sink12
W=4
L=4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 60 0 0 {name=sink13
W=4
L=4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1300 60 0 0 {name=sink14
W=4
L=4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1400 60 0 0 {name=sink15
W=4
L=4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1500 60 0 0 {name=sink16
W=4
L=4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -40 0 0 {name=hold model=cap_mim_m3_1 W=22.2 L=22.2 MF=10 spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -120 0 0 {name=l2 lab=replica_gate}
C {lab_pin.sym} 220 -120 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 -90 0 1 {name=l4 lab=vclamp}
C {lab_pin.sym} 320 -150 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -120 0 0 {name=l6 lab=replica_gate}
C {lab_pin.sym} 320 -120 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 -90 0 1 {name=l8 lab=vclamp}
C {lab_pin.sym} 420 -150 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -120 0 0 {name=l10 lab=replica_gate}
C {lab_pin.sym} 420 -120 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 -90 0 1 {name=l12 lab=vclamp}
C {lab_pin.sym} 520 -150 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 480 -120 0 0 {name=l14 lab=replica_gate}
C {lab_pin.sym} 520 -120 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 520 -90 0 1 {name=l16 lab=vclamp}
C {lab_pin.sym} -120 30 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} -80 60 0 1 {name=l18 lab=ibias}
C {lab_pin.sym} -120 60 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -120 90 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l21 lab=vclamp}
C {lab_pin.sym} -20 60 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 20 60 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 90 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 120 30 0 1 {name=l25 lab=vclamp}
C {lab_pin.sym} 80 60 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 120 60 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 120 90 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 220 30 0 1 {name=l29 lab=vclamp}
C {lab_pin.sym} 180 60 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 220 60 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 220 90 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 320 30 0 1 {name=l33 lab=vclamp}
C {lab_pin.sym} 280 60 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 320 60 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 320 90 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 420 30 0 1 {name=l37 lab=vclamp}
C {lab_pin.sym} 380 60 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 420 60 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 420 90 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 520 30 0 1 {name=l41 lab=vclamp}
C {lab_pin.sym} 480 60 0 0 {name=l42 lab=ibias}
C {lab_pin.sym} 520 60 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 520 90 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 620 30 0 1 {name=l45 lab=vclamp}
C {lab_pin.sym} 580 60 0 0 {name=l46 lab=ibias}
C {lab_pin.sym} 620 60 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 620 90 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 720 30 0 1 {name=l49 lab=vclamp}
C {lab_pin.sym} 680 60 0 0 {name=l50 lab=ibias}
C {lab_pin.sym} 720 60 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 720 90 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 820 30 0 1 {name=l53 lab=vclamp}
C {lab_pin.sym} 780 60 0 0 {name=l54 lab=ibias}
C {lab_pin.sym} 820 60 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 820 90 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 920 30 0 1 {name=l57 lab=vclamp}
C {lab_pin.sym} 880 60 0 0 {name=l58 lab=ibias}
C {lab_pin.sym} 920 60 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 920 90 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1020 30 0 1 {name=l61 lab=vclamp}
C {lab_pin.sym} 980 60 0 0 {name=l62 lab=ibias}
C {lab_pin.sym} 1020 60 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1020 90 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1120 30 0 1 {name=l65 lab=vclamp}
C {lab_pin.sym} 1080 60 0 0 {name=l66 lab=ibias}
C {lab_pin.sym} 1120 60 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1120 90 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 1220 30 0 1 {name=l69 lab=vclamp}
C {lab_pin.sym} 1180 60 0 0 {name=l70 lab=ibias}
C {lab_pin.sym} 1220 60 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1220 90 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 1320 30 0 1 {name=l73 lab=vclamp}
C {lab_pin.sym} 1280 60 0 0 {name=l74 lab=ibias}
C {lab_pin.sym} 1320 60 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1320 90 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 1420 30 0 1 {name=l77 lab=vclamp}
C {lab_pin.sym} 1380 60 0 0 {name=l78 lab=ibias}
C {lab_pin.sym} 1420 60 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1420 90 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 1520 30 0 1 {name=l81 lab=vclamp}
C {lab_pin.sym} 1480 60 0 0 {name=l82 lab=ibias}
C {lab_pin.sym} 1520 60 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1520 90 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 800 -70 0 0 {name=l85 lab=vclamp}
C {lab_pin.sym} 800 -10 0 0 {name=l86 lab=vss}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=ibias}
C {opin.sym} -300 -160 0 0 {name=p2 lab=vclamp}
C {iopin.sym} -300 -280 2 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -240 2 0 {name=p4 lab=vss}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=pd}
