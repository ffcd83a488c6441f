v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
L 4 -80 0 -60 0 {}
T {in} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
L 4 80 0 60 0 {}
T {out} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=vtile dir=inout}
L 4 80 20 60 20 {}
T {vtile} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
L 4 80 40 60 40 {}
T {vss} 55 34 0 1 0.2 0.2 {}
T {@symname} -40 65 0 0 0.25 0.25 {}
T {@name} -40 -38 0 0 0.25 0.25 {}
