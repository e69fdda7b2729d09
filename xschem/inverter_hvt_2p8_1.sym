v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 15 0 {}
L 4 -20 20 15 0 {}
A 4 20 0 5 180 360 {}
L 4 -40 0 -20 0 {}
L 4 25 0 40 0 {}
L 4 0 -40 0 -11 {}
L 4 0 11 0 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=IN dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=OUT dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {P hvt 2.8 N 1} -25 25 0 0 0.12 0.12 {}
T {@name} -25 -38 0 0 0.15 0.15 {}
