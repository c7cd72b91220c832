v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clamp lvt 20/0.5 nf 4 and switch 8/0.15 nf 2, copies of the} 260 -150 0 0 0.25 0.25 {}
T {pixel follower and select, drain at vdd like the pixel's, so the} 260 -125 0 0 0.25 0.25 {}
T {clamped column sits where a pixel at vclamp would put it} 260 -100 0 0 0.25 0.25 {}
T {switch on the source, so the clamp's drain never swings, and while} 260 40 0 0 0.25 0.25 {}
T {ae_en is low its channel is parted from the column, so a flush or an} 260 65 0 0 0.25 0.25 {}
T {eclipsed column below the clamp level draws no charge from vclamp} 260 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -120 0 0 {name=clamp
W=20
L=0.5
nf=4
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=switch
W=8
L=0.15
nf=2
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -150 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -120 0 0 {name=l2 lab=vclamp}
C {lab_pin.sym} 220 -120 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 -90 0 1 {name=l4 lab=source}
C {lab_pin.sym} 220 30 0 1 {name=l5 lab=source}
C {lab_pin.sym} 180 60 0 0 {name=l6 lab=ae_en}
C {lab_pin.sym} 220 60 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 90 0 1 {name=l8 lab=col}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=ae_en}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=vclamp}
C {iopin.sym} -300 -120 2 0 {name=p3 lab=col}
C {iopin.sym} -300 -280 2 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -240 2 0 {name=p5 lab=vss}
