v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
T {A} -55 -36 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
T {B} -55 -16 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
T {RST} -55 4 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
T {SWAP} -55 24 0 0 0.15 0.15 {}
L 4 60 -30 80 -30 {}
T {UP} 55 -36 0 1 0.15 0.15 {}
L 4 60 -10 80 -10 {}
T {UPB} 55 -16 0 1 0.15 0.15 {}
L 4 60 10 80 10 {}
T {DN} 55 4 0 1 0.15 0.15 {}
L 4 60 30 80 30 {}
T {DNB} 55 24 0 1 0.15 0.15 {}
L 4 -40 -70 -40 -50 {}
T {VDD} -37 -47 0 0 0.12 0.12 {}
L 4 -40 50 -40 70 {}
T {VSS} -37 35 0 0 0.12 0.12 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=A dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=B dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=RST dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=SWAP dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=UP dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=UPB dir=out}
B 5 77.5 7.5 82.5 12.5 {name=DN dir=out}
B 5 77.5 27.5 82.5 32.5 {name=DNB dir=out}
B 5 -42.5 -72.5 -37.5 -67.5 {name=VDD dir=inout}
B 5 -42.5 67.5 -37.5 72.5 {name=VSS dir=inout}
T {@symname} -60 75 0 0 0.2 0.2 {}
T {@name} -60 -90 0 0 0.2 0.2 {}
