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
L 4 60 -20 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk dir=in}
L 4 -80 0 -60 0 {}
T {clk} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=a dir=in}
L 4 -80 20 -60 20 {}
T {a} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=b dir=in}
L 4 -80 40 -60 40 {}
T {b} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=c dir=in}
L 4 -80 60 -60 60 {}
T {c} -55 54 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=q dir=out}
L 4 80 0 60 0 {}
T {q} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=qb dir=out}
L 4 80 20 60 20 {}
T {qb} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=vtile dir=inout}
L 4 80 40 60 40 {}
T {vtile} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=vss dir=inout}
L 4 80 60 60 60 {}
T {vss} 55 54 0 1 0.2 0.2 {}
T {@symname} -40 85 0 0 0.25 0.25 {}
T {@name} -40 -38 0 0 0.25 0.25 {}
