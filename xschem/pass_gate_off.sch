v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -200 40 -200 {lab=VDD}
N 40 -200 120 -200 {lab=VDD}
N 120 -200 260 -200 {lab=VDD}
N -200 200 40 200 {lab=VSS}
N 40 200 120 200 {lab=VSS}
N 120 200 260 200 {lab=VSS}
N 120 -110 120 -200 {lab=VDD}
N 80 -80 80 -140 {lab=VDD}
N 80 -140 40 -140 {lab=VDD}
N 40 -140 40 -200 {lab=VDD}
N 120 110 120 200 {lab=VSS}
N 80 80 80 140 {lab=VSS}
N 80 140 40 140 {lab=VSS}
N 40 140 40 200 {lab=VSS}
N 120 -50 120 0 {lab=A}
N 120 0 120 50 {lab=A}
N -200 0 120 0 {lab=A}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -200 -200 0 1 {name=p2 lab=VDD}
C {devices/iopin.sym} -200 200 0 1 {name=p3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -80 0 0 {name=MP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 80 0 0 {name=MN L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 80 0 1 {name=l5 lab=VSS}
T {off copy: equal leg loads} 128 -54 0 0 0.15 0.15 {}
T {off copy: equal leg loads} 128 106 0 0 0.15 0.15 {}
T {drain load of an off pass gate} -180 -60 0 0 0.2 0.2 {}
