v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -30 30 -30 {}
L 4 30 -30 30 30 {}
L 4 30 30 -30 30 {}
L 4 -30 30 -30 -30 {}
L 4 -50 0 -30 0 {}
T {A} -25 -6 0 0 0.15 0.15 {}
L 4 0 -50 0 -30 {}
T {VDD} 3 -27 0 0 0.12 0.12 {}
L 4 0 30 0 50 {}
T {VSS} 3 15 0 0 0.12 0.12 {}
B 5 -52.5 -2.5 -47.5 2.5 {name=A dir=in}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {off} -25 -2 0 0 0.12 0.12 {}
T {@symname} -30 35 0 0 0.2 0.2 {}
T {@name} -30 -50 0 0 0.2 0.2 {}
