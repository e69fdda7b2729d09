v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -280 20 -230 {lab=VDD}
N 20 -170 20 -150 {lab=XP}
N 20 -150 20 -130 {lab=XP}
N 20 -70 20 -40 {lab=X}
N 20 -40 20 10 {lab=X}
N 20 -40 70 -40 {lab=X}
N 70 -40 120 -40 {lab=X}
N 120 -40 120 10 {lab=X}
N 20 70 20 160 {lab=VSS}
N 120 70 120 160 {lab=VSS}
N -120 -200 -20 -200 {lab=RST}
N -120 -100 -20 -100 {lab=CLK}
N -120 40 -20 40 {lab=R}
N 60 40 80 40 {lab=RST}
N 280 -280 280 -230 {lab=VDD}
N 280 -170 280 -130 {lab=Y}
N 280 -130 280 -90 {lab=Y}
N 280 -30 280 -10 {lab=YN}
N 280 -10 280 10 {lab=YN}
N 280 70 280 160 {lab=VSS}
N 120 -40 200 -40 {lab=X}
N 200 -200 240 -200 {lab=X}
N 200 -200 200 -40 {lab=X}
N 200 -40 200 40 {lab=X}
N 200 40 240 40 {lab=X}
N 220 -60 240 -60 {lab=CLK}
N 460 -280 460 -230 {lab=VDD}
N 460 -30 460 160 {lab=VSS}
N 460 -170 460 -130 {lab=Q}
N 460 -130 460 -90 {lab=Q}
N 460 -130 540 -130 {lab=Q}
N 280 -130 400 -130 {lab=Y}
N 400 -200 420 -200 {lab=Y}
N 400 -200 400 -130 {lab=Y}
N 400 -130 400 -60 {lab=Y}
N 400 -60 420 -60 {lab=Y}
N 400 -60 400 -20 {lab=Y}
N 700 -280 700 -230 {lab=VDD}
N 700 -30 700 160 {lab=VSS}
N 700 -170 700 -130 {lab=Y}
N 700 -130 700 -90 {lab=Y}
N 740 -200 760 -200 {lab=Q}
N 760 -200 760 -130 {lab=Q}
N 760 -130 760 -60 {lab=Q}
N 740 -60 760 -60 {lab=Q}
N -120 -280 20 -280 {lab=VDD}
N 20 -280 280 -280 {lab=VDD}
N 280 -280 460 -280 {lab=VDD}
N 460 -280 700 -280 {lab=VDD}
N -120 160 20 160 {lab=VSS}
N 20 160 120 160 {lab=VSS}
N 120 160 280 160 {lab=VSS}
N 280 160 460 160 {lab=VSS}
N 460 160 700 160 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -200 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l1 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -100 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l2 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 40 0 1 {name=l3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 40 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 40 0 1 {name=l4 lab=VSS}
C {devices/lab_wire.sym} 70 -40 0 0 {name=l5 lab=X}
C {devices/ipin.sym} -120 -200 0 0 {name=p6 lab=RST}
C {devices/ipin.sym} -120 -100 0 0 {name=p7 lab=CLK}
C {devices/ipin.sym} -120 40 0 0 {name=p8 lab=R}
C {devices/lab_pin.sym} 60 40 0 0 {name=l9 lab=RST}
C {devices/lab_wire.sym} 20 -150 0 0 {name=l10 lab=XP}
C {sky130_fd_pr/pfet_01v8.sym} 260 -200 0 0 {name=M5 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -200 0 1 {name=l11 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 -60 0 0 {name=M6 L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -60 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 40 0 0 {name=M7 L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 40 0 1 {name=l13 lab=VSS}
C {devices/lab_wire.sym} 280 -10 0 0 {name=l14 lab=YN}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l15 lab=CLK}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 440 -200 0 0 {name=M8 L=0.15 W=4.2 nf=1 mult=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 460 -200 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 -60 0 0 {name=M9 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -60 0 1 {name=l17 lab=VSS}
C {devices/opin.sym} 540 -130 0 0 {name=p18 lab=Q}
C {devices/opin.sym} 400 -20 0 0 {name=p19 lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 720 -200 0 1 {name=M10 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 -60 0 1 {name=M11 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -60 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 700 -130 0 0 {name=l22 lab=Y}
C {devices/lab_pin.sym} 760 -130 0 1 {name=l23 lab=Q}
C {devices/iopin.sym} -120 -280 0 0 {name=p24 lab=VDD}
C {devices/iopin.sym} -120 160 0 0 {name=p25 lab=VSS}
T {hvt: X leak at ff} 40 -190 0 0 0.2 0.2 {}
T {hvt, next to X: no charge sharing} 40 -90 0 0 0.2 0.2 {}
T {fast X fall on reset} 40 50 0 0 0.2 0.2 {}
T {static reset} 140 50 0 0 0.2 0.2 {}
T {fast Y rise ends pulse} 300 -190 0 0 0.2 0.2 {}
T {fast Y fall on edge} 300 -50 0 0 0.2 0.2 {}
T {fast Y fall on edge} 300 50 0 0 0.2 0.2 {}
T {hvt, 1.4 times: off while powered down} 480 -190 0 0 0.2 0.2 {}
T {drives swap gates} 480 -50 0 0 0.2 0.2 {}
T {weak keeper for Y} 760 -190 0 0 0.2 0.2 {}
T {weak keeper for Y} 760 -50 0 0 0.2 0.2 {}
