v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
T {A} -75 -86 0 0 0.15 0.15 {}
L 4 -100 -60 -80 -60 {}
T {B} -75 -66 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
T {RST1} -75 -46 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
T {SWAP} -75 -26 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
T {CMP1} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {IBP} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {VREF} -75 34 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
T {VREFL} -75 54 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
T {VREFH} -75 74 0 0 0.15 0.15 {}
L 4 80 -80 100 -80 {}
T {V1} 75 -86 0 1 0.15 0.15 {}
L 4 80 -60 100 -60 {}
T {V1F} 75 -66 0 1 0.15 0.15 {}
L 4 80 -40 100 -40 {}
T {L} 75 -46 0 1 0.15 0.15 {}
L 4 80 -20 100 -20 {}
T {LB} 75 -26 0 1 0.15 0.15 {}
L 4 80 0 100 0 {}
T {M} 75 -6 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
T {MB} 75 14 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
T {H} 75 34 0 1 0.15 0.15 {}
L 4 80 60 100 60 {}
T {HB} 75 54 0 1 0.15 0.15 {}
L 4 -60 -120 -60 -100 {}
T {VDD} -57 -97 0 0 0.12 0.12 {}
L 4 -60 100 -60 120 {}
T {VSS} -57 85 0 0 0.12 0.12 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=A dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=B dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=RST1 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=SWAP dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=CMP1 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=IBP dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=VREF dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=VREFL dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=VREFH dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=V1 dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=V1F dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=L dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=LB dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=M dir=out}
B 5 97.5 17.5 102.5 22.5 {name=MB dir=out}
B 5 97.5 37.5 102.5 42.5 {name=H dir=out}
B 5 97.5 57.5 102.5 62.5 {name=HB dir=out}
B 5 -62.5 -122.5 -57.5 -117.5 {name=VDD dir=inout}
B 5 -62.5 117.5 -57.5 122.5 {name=VSS dir=inout}
T {@symname} -80 125 0 0 0.2 0.2 {}
T {@name} -80 -140 0 0 0.2 0.2 {}
