v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -10 20 0 {lab=OUT}
N 20 0 20 10 {lab=OUT}
N 20 0 80 0 {lab=OUT}
N -40 -40 -20 -40 {lab=IN}
N -40 -40 -40 0 {lab=IN}
N -40 0 -40 40 {lab=IN}
N -40 40 -20 40 {lab=IN}
N -100 0 -40 0 {lab=IN}
N 20 -100 20 -70 {lab=VDD}
N 20 -40 50 -40 {lab=VDD}
N 50 -100 50 -40 {lab=VDD}
N -100 -100 20 -100 {lab=VDD}
N 20 -100 50 -100 {lab=VDD}
N 20 70 20 100 {lab=VSS}
N 20 40 50 40 {lab=VSS}
N 50 40 50 100 {lab=VSS}
N -100 100 20 100 {lab=VSS}
N 20 100 50 100 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=M1 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M2 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/ipin.sym} -100 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 80 0 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -100 -100 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -100 100 0 0 {name=p4 lab=VSS}
T {W 3u: drives the swap gates or the reset line} 40 -30 0 0 0.2 0.2 {}
T {half the PMOS} 40 50 0 0 0.2 0.2 {}
