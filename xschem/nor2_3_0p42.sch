v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -100 20 -90 {lab=}
N 20 -90 20 -80 {lab=}
N 20 -20 20 20 {lab=Y}
N 20 20 20 50 {lab=Y}
N 20 20 140 20 {lab=Y}
N 140 20 140 50 {lab=Y}
N 140 20 220 20 {lab=Y}
N -20 -130 -60 -130 {lab=A}
N -60 -130 -60 80 {lab=A}
N -60 80 -20 80 {lab=A}
N -140 -130 -60 -130 {lab=A}
N -140 -50 -40 -50 {lab=B}
N -40 -50 -20 -50 {lab=B}
N -40 -50 -40 140 {lab=B}
N -40 140 80 140 {lab=B}
N 80 140 80 80 {lab=B}
N 80 80 100 80 {lab=B}
N 20 -160 20 -200 {lab=VDD}
N -140 -200 20 -200 {lab=VDD}
N 20 110 20 200 {lab=VSS}
N 140 110 140 200 {lab=VSS}
N -140 200 20 200 {lab=VSS}
N 20 200 140 200 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -130 0 0 {name=M1 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -50 0 0 {name=M2 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 80 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 80 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 80 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -140 -130 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -140 -50 0 0 {name=p2 lab=B}
C {devices/opin.sym} 220 20 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -140 -200 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -140 200 0 0 {name=p5 lab=VSS}
T {W 3u: series pair, fast R rise} 60 -180 0 0 0.2 0.2 {}
T {W 0.42u: R fall not timed} 170 90 0 0 0.2 0.2 {}
