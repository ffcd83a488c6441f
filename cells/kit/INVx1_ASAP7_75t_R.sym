v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist INVx1_ASAP7_75t_R"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -10 40 -10 {}
L 4 40 -10 40 70 {}
L 4 40 70 -40 70 {}
L 4 -40 70 -40 -10 {}
L 4 -60 10 -40 10 {}
T {VSS} -35 4 0 0 0.2 0.2 {}
B 5 -62.5 7.5 -57.5 12.5 {name=VSS dir=inout}
L 4 -60 30 -40 30 {}
T {VDD} -35 24 0 0 0.2 0.2 {}
B 5 -62.5 27.5 -57.5 32.5 {name=VDD dir=inout}
L 4 -60 50 -40 50 {}
T {A} -35 44 0 0 0.2 0.2 {}
B 5 -62.5 47.5 -57.5 52.5 {name=A dir=in}
L 4 40 70 60 70 {}
T {Y} 35 64 0 1 0.2 0.2 {}
B 5 57.5 67.5 62.5 72.5 {name=Y dir=out}
T {INVx1_ASAP7_75t_R} -40 75 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.25 0.25 {}
