v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -120 20 -90 {lab=Y}
N 20 -120 120 -120 {lab=Y}
N 120 -120 120 0 {lab=Y}
N 120 0 120 120 {lab=Y}
N 20 120 120 120 {lab=Y}
N 20 90 20 120 {lab=Y}
N 120 0 160 0 {lab=Y}
N 20 -30 20 0 {lab=X}
N 20 0 20 30 {lab=X}
N -100 0 20 0 {lab=X}
N -100 -60 -20 -60 {lab=EN}
N -100 60 -20 60 {lab=ENB}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l1 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 60 0 1 {name=l2 lab=VDD}
C {devices/ipin.sym} -100 0 0 0 {name=p3 lab=X}
C {devices/opin.sym} 160 0 0 0 {name=p4 lab=Y}
C {devices/ipin.sym} -100 -60 0 0 {name=p5 lab=EN}
C {devices/ipin.sym} -100 60 0 0 {name=p6 lab=ENB}
C {devices/iopin.sym} -100 -160 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -100 160 0 0 {name=p8 lab=VSS}
T {P twice N: equal pull both ways} 40 -50 0 0 0.2 0.2 {}
T {P twice N: equal pull both ways} 40 70 0 0 0.2 0.2 {}
