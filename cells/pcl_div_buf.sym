v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 60 -10 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -10 {}
L 4 -80 10 -60 10 {}
T {in} -55 4 0 0 0.2 0.2 {}
L 4 60 10 80 10 {}
T {out} 55 4 0 1 0.2 0.2 {}
L 4 60 30 80 30 {}
T {vring} 55 24 0 1 0.2 0.2 {}
L 4 60 50 80 50 {}
T {vtile} 55 44 0 1 0.2 0.2 {}
L 4 60 70 80 70 {}
T {vss} 55 64 0 1 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=in dir=in}
B 5 77.5 7.5 82.5 12.5 {name=out dir=out}
B 5 77.5 27.5 82.5 32.5 {name=vring dir=inout}
B 5 77.5 47.5 82.5 52.5 {name=vtile dir=inout}
B 5 77.5 67.5 82.5 72.5 {name=vss dir=inout}
T {@symname} -50 95 0 0 0.25 0.25 {}
T {@name} -50 -30 0 0 0.25 0.25 {}
