v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
T {CLK} -55 -26 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {INP} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
T {INN} -55 14 0 0 0.15 0.15 {}
L 4 60 -20 80 -20 {}
T {OUT} 55 -26 0 1 0.15 0.15 {}
L 4 60 0 80 0 {}
T {OUTB} 55 -6 0 1 0.15 0.15 {}
L 4 -40 -60 -40 -40 {}
T {VDD} -37 -37 0 0 0.12 0.12 {}
L 4 -40 40 -40 60 {}
T {VSS} -37 25 0 0 0.12 0.12 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CLK dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=INP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=OUTB dir=out}
B 5 -42.5 -62.5 -37.5 -57.5 {name=VDD dir=inout}
B 5 -42.5 57.5 -37.5 62.5 {name=VSS dir=inout}
T {@symname} -60 65 0 0 0.2 0.2 {}
T {@name} -60 -80 0 0 0.2 0.2 {}
