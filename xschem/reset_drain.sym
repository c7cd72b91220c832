v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 60 -40 80 -40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=flush dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=col dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=vrd dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {flush} -55 -7.5 0 0 0.2 0.2 {}
T {col} 55 -47.5 0 1 0.2 0.2 {}
T {vrd} 55 -7.5 0 1 0.2 0.2 {}
T {vdd} 5 -55 0 0 0.2 0.2 {}
T {vss} 5 40 0 0 0.2 0.2 {}
T {@symname} -55 -100 0 0 0.25 0.25 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
