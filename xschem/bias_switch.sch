v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inverter for the nfet, 0.42/0.5 over 0.42/0.15} -120 140 0 0 0.25 0.25 {}
T {L 0.5 keeps the off pfet near pA in power-down at ff_hot} -120 165 0 0 0.25 0.25 {}
T {pd sees this one small inverter alone} -120 190 0 0 0.25 0.25 {}
T {since the wake bench times its fall against the sample clock} -120 215 0 0 0.25 0.25 {}
T {second inverter for the pfet, 0.42/0.15 each} -120 400 0 0 0.25 0.25 {}
T {series switch, nfet and pfet 8/0.5} 280 -230 0 0 0.25 0.25 {}
T {the nfet carries 4 uA with the bias diode at 0.4 to 1 V} 280 -205 0 0 0.25 0.25 {}
T {drop under 5 mV at every corner} 280 -180 0 0 0.25 0.25 {}
T {L 0.5 keeps its off leakage near 40 pA at ff_hot} 280 -155 0 0 0.25 0.25 {}
N -120 0 -20 0 {lab=off}
N -20 -60 -20 0 {lab=off}
N -20 0 -20 60 {lab=off}
N 20 -30 20 0 {lab=off_b}
N 20 0 20 30 {lab=off_b}
N 20 0 80 0 {lab=off_b}
N -20 260 -20 300 {lab=off_b}
N -20 300 -20 340 {lab=off_b}
N -60 300 -20 300 {lab=off_b}
N 20 290 20 300 {lab=off_buffered}
N 20 300 20 310 {lab=off_buffered}
N 20 300 80 300 {lab=off_buffered}
N 200 -80 320 -80 {lab=in}
N 320 -80 320 -30 {lab=in}
N 320 -80 540 -80 {lab=in}
N 540 -80 540 -30 {lab=in}
N 320 30 320 80 {lab=out}
N 320 80 540 80 {lab=out}
N 540 30 540 80 {lab=out}
N 540 80 640 80 {lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=invp
W=0.42
L=0.5
nf=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=invn
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=bufp
W=0.42
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=bufn
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=switchn
W=8
L=0.5
nf=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 2 1 {name=switchp
W=8
L=0.5
nf=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 60 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 90 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 80 0 0 1 {name=l5 lab=off_b}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=off_b}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l8 lab=off_buffered}
C {lab_pin.sym} 540 0 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 340 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 20 370 0 1 {name=l13 lab=vss}
C {lab_pin.sym} -60 300 0 0 {name=l14 lab=off_b}
C {lab_pin.sym} 80 300 0 1 {name=l15 lab=off_buffered}
C {ipin.sym} -120 0 0 0 {name=p1 lab=off}
C {iopin.sym} 200 -80 2 0 {name=p2 lab=in}
C {iopin.sym} 640 80 0 0 {name=p3 lab=out}
C {iopin.sym} -120 -160 2 0 {name=p4 lab=vdd}
C {iopin.sym} -120 -120 2 0 {name=p5 lab=vss}
