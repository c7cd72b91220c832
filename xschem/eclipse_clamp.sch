v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clamp lvt 20/0.5 nf 4, a copy of the pixel follower} 260 60 0 0 0.25 0.25 {}
T {so the clamped column sits one follower Vgs below vclamp} 260 85 0 0 0.25 0.25 {}
T {and tracks the pixel over process and temperature} 260 110 0 0 0.25 0.25 {}
T {enable 2/0.15 on the drain, under 20 mV at 5 uA} 260 -150 0 0 0.25 0.25 {}
T {keeps the clamp drain at vdd like the pixel's} 260 -125 0 0 0.25 0.25 {}
T {own inverter, 0.84/0.15 over 0.42/0.15} -200 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -120 0 0 {name=enable
W=2
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 60 0 0 {name=clamp
W=20
L=0.5
nf=4
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -100 -60 0 0 {name=invp
W=0.84
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -100 60 0 0 {name=invn
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -150 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 -120 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 180 -120 0 0 {name=l3 lab=ae_en_b}
C {lab_pin.sym} 220 -90 0 1 {name=l4 lab=drain}
C {lab_pin.sym} 220 30 0 1 {name=l5 lab=drain}
C {lab_pin.sym} 180 60 0 0 {name=l6 lab=vclamp}
C {lab_pin.sym} 220 60 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 90 0 1 {name=l8 lab=col}
C {lab_pin.sym} -80 -90 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -80 -60 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} -120 -60 0 0 {name=l11 lab=ae_en}
C {lab_pin.sym} -80 -30 0 1 {name=l12 lab=ae_en_b}
C {lab_pin.sym} -80 30 0 1 {name=l13 lab=ae_en_b}
C {lab_pin.sym} -120 60 0 0 {name=l14 lab=ae_en}
C {lab_pin.sym} -80 60 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -80 90 0 1 {name=l16 lab=vss}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=ae_en}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=vclamp}
C {iopin.sym} -300 -120 2 0 {name=p3 lab=col}
C {iopin.sym} -300 -280 2 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -240 2 0 {name=p5 lab=vss}
