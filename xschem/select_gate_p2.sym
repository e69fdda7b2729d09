v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
T {T} -95 -66 0 0 0.15 0.15 {}
L 4 -120 -40 -100 -40 {}
T {Q} -95 -46 0 0 0.15 0.15 {}
L 4 -120 -20 -100 -20 {}
T {QB} -95 -26 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
T {SELP2} -95 54 0 0 0.15 0.15 {}
L 4 100 -60 120 -60 {}
T {X} 95 -66 0 1 0.15 0.15 {}
L 4 100 40 120 40 {}
T {L} 95 34 0 1 0.15 0.15 {}
L 4 100 -20 120 -20 {}
T {EN} 95 -26 0 1 0.15 0.15 {}
L 4 0 -100 0 -80 {}
T {VDD} 3 -77 0 0 0.12 0.12 {}
L 4 0 80 0 100 {}
T {VSS} 3 65 0 0 0.12 0.12 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=T dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=Q dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=QB dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=SELP2 dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=X dir=out}
B 5 117.5 37.5 122.5 42.5 {name=L dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=EN dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -100 85 0 0 0.2 0.2 {}
T {@name} -100 -100 0 0 0.2 0.2 {}
