v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -15 20 15 {}
L 4 -20 15 20 -15 {}
L 4 -20 -15 -20 15 {}
L 4 20 -15 20 15 {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 -20 -40 -20 -22 {}
L 4 -20 22 -20 40 {}
A 4 -20 -19 3 0 360 {}
A 4 -20 19 3 0 360 {}
L 4 20 -40 20 -15 {}
L 4 20 15 20 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=X dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
B 5 -22.5 -42.5 -17.5 -37.5 {name=EN dir=in}
B 5 -22.5 37.5 -17.5 42.5 {name=ENB dir=in}
B 5 17.5 -42.5 22.5 -37.5 {name=VDD dir=inout}
B 5 17.5 37.5 22.5 42.5 {name=VSS dir=inout}
T {N 1 P 2} 25 20 0 0 0.12 0.12 {}
T {@name} 25 -38 0 0 0.15 0.15 {}
