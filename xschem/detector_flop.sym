v {xschem version=3.4.5 file_version=1.2}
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
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 0 -80 0 -60 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -40 -80 -40 -60 {}
L 4 -40 60 -40 80 {}
T {CLK} -55 -26 0 0 0.15 0.15 {}
T {RST} -55 14 0 0 0.15 0.15 {}
T {R} 4 -56 0 0 0.15 0.15 {}
T {Q} 55 -26 0 1 0.15 0.15 {}
T {Y} 55 14 0 1 0.15 0.15 {}
T {@name} -55 65 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CLK dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=RST dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=R dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=Q dir=out}
B 5 77.5 17.5 82.5 22.5 {name=Y dir=out}
B 5 -42.5 -82.5 -37.5 -77.5 {name=VDD dir=inout}
B 5 -42.5 77.5 -37.5 82.5 {name=VSS dir=inout}
