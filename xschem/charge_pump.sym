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
L 4 -80 -40 -60 -40 {}
T {UP} -55 -46 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
T {UPB} -55 -26 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {DN} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
T {DNB} -55 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
T {IB} -55 34 0 0 0.15 0.15 {}
L 4 60 -40 80 -40 {}
T {OUT} 55 -46 0 1 0.15 0.15 {}
L 4 60 -20 80 -20 {}
T {DUMP} 55 -26 0 1 0.15 0.15 {}
L 4 -40 -80 -40 -60 {}
T {VDD} -37 -57 0 0 0.12 0.12 {}
L 4 -40 60 -40 80 {}
T {VSS} -37 45 0 0 0.12 0.12 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=UP dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=UPB dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=DN dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=DNB dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=OUT dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=DUMP dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=IB dir=inout}
B 5 -42.5 -82.5 -37.5 -77.5 {name=VDD dir=inout}
B 5 -42.5 77.5 -37.5 82.5 {name=VSS dir=inout}
T {@symname} -60 85 0 0 0.2 0.2 {}
T {@name} -60 -100 0 0 0.2 0.2 {}
