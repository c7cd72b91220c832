v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
L 4 60 40 80 40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=diode dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=rst dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=sel dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=col dir=out}
B 5 77.5 37.5 82.5 42.5 {name=vrd dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {diode} -55 -47.5 0 0 0.2 0.2 {}
T {rst} -55 -7.5 0 0 0.2 0.2 {}
T {sel} -55 32.5 0 0 0.2 0.2 {}
T {col} 55 -7.5 0 1 0.2 0.2 {}
T {vrd} 55 32.5 0 1 0.2 0.2 {}
T {vdd} 5 -75 0 0 0.2 0.2 {}
T {vss} 5 60 0 0 0.2 0.2 {}
T {@symname} -40 -25 0 0 0.25 0.25 {}
T {@name} 65 -100 0 0 0.2 0.2 {}
