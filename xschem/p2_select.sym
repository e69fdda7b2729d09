v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
T {SEL} -75 -46 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
T {SELP2} -75 -6 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {L} -75 34 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
T {Z} 75 -6 0 1 0.15 0.15 {}
L 4 0 -80 0 -60 {}
T {VDD} 3 -57 0 0 0.12 0.12 {}
L 4 0 60 0 80 {}
T {VSS} 3 45 0 0 0.12 0.12 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=SEL dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=SELP2 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=L dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=Z dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -80 65 0 0 0.2 0.2 {}
T {@name} -80 -80 0 0 0.2 0.2 {}
