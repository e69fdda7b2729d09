v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -300 20 -300 {lab=VDD}
N 20 -300 180 -300 {lab=VDD}
N 180 -300 340 -300 {lab=VDD}
N 340 -300 720 -300 {lab=VDD}
N -200 300 140 300 {lab=VSS}
N 140 300 340 300 {lab=VSS}
N 340 300 720 300 {lab=VSS}
N 20 -230 20 -300 {lab=VDD}
N 180 -230 180 -300 {lab=VDD}
N 140 170 140 300 {lab=VSS}
N 20 -170 20 -140 {lab=RB}
N 20 -140 140 -140 {lab=RB}
N 140 -140 180 -140 {lab=RB}
N 180 -140 180 -170 {lab=RB}
N 140 -50 140 -140 {lab=RB}
N 140 10 140 30 {lab=M}
N 140 30 140 110 {lab=M}
N -200 -20 -60 -20 {lab=SELP2}
N -60 -20 100 -20 {lab=SELP2}
N -60 -20 -60 -200 {lab=SELP2}
N -60 -200 -20 -200 {lab=SELP2}
N -200 80 60 80 {lab=SEL}
N 60 80 60 140 {lab=SEL}
N 60 140 100 140 {lab=SEL}
N 60 80 60 -250 {lab=SEL}
N 60 -250 120 -250 {lab=SEL}
N 120 -250 120 -200 {lab=SEL}
N 120 -200 140 -200 {lab=SEL}
N 340 -230 340 -300 {lab=VDD}
N 340 230 340 300 {lab=VSS}
N 340 -170 340 -60 {lab=ER}
N 340 -60 340 170 {lab=ER}
N 300 -200 300 -140 {lab=RB}
N 300 -140 300 200 {lab=RB}
N 180 -140 260 -140 {lab=RB}
N 260 -140 290 -140 {lab=RB}
N 290 -140 300 -140 {lab=RB}
N 580 -30 580 0 {lab=L}
N 580 0 580 30 {lab=L}
N 580 -90 680 -90 {lab=Z}
N 680 -90 680 0 {lab=Z}
N 680 0 680 90 {lab=Z}
N 680 90 580 90 {lab=Z}
N 680 0 800 0 {lab=Z}
N 340 -60 400 -60 {lab=ER}
N 400 -60 420 -60 {lab=ER}
N 420 -60 540 -60 {lab=ER}
N 300 200 300 250 {lab=RB}
N 300 250 520 250 {lab=RB}
N 520 250 520 60 {lab=RB}
N 520 60 540 60 {lab=RB}
N -200 -270 500 -270 {lab=L}
N 500 -270 500 0 {lab=L}
N 500 0 580 0 {lab=L}
N 260 -140 260 -120 {lab=}
N 140 30 200 30 {lab=M}
N 200 30 200 50 {lab=}
N 400 -60 400 -80 {lab=}
C {devices/ipin.sym} -200 80 0 0 {name=p1 lab=SEL}
C {devices/ipin.sym} -200 -20 0 0 {name=p2 lab=SELP2}
C {devices/ipin.sym} -200 -270 0 0 {name=p3 lab=L}
C {devices/opin.sym} 800 0 0 0 {name=p4 lab=Z}
C {devices/iopin.sym} -200 -300 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 300 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l7 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 160 -200 0 0 {name=MB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -200 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 120 -20 0 0 {name=MC L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -20 0 1 {name=l9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 140 0 0 {name=MD L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 140 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 -200 0 0 {name=ME L=0.15 W=1.18 nf=1 mult=1 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 340 -200 0 1 {name=l11 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=MF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 200 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 -60 0 0 {name=MS L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -60 0 1 {name=l13 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 560 60 0 0 {name=MPS L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 60 0 1 {name=l14 lab=VDD}
C {devices/lab_wire.sym} 290 -140 0 0 {name=nRB lab=RB}
C {devices/lab_wire.sym} 420 -60 0 0 {name=nER lab=ER}
C {devices/lab_wire.sym} 140 30 0 0 {name=nM lab=M}
C {devices/capa.sym} 260 -90 0 0 {name=CwRB value=1f}
C {devices/lab_pin.sym} 260 -60 0 1 {name=l18 lab=VSS}
C {devices/capa.sym} 200 80 0 0 {name=CwM value=1f}
C {devices/lab_pin.sym} 200 110 0 1 {name=l19 lab=VSS}
C {devices/capa.sym} 400 -110 2 0 {name=CwER value=2f}
C {devices/lab_pin.sym} 400 -140 0 1 {name=l20 lab=VSS}
T {minimum logic} 28 -174 0 0 0.15 0.15 {}
T {minimum logic} 188 -174 0 0 0.15 0.15 {}
T {minimum logic} 148 6 0 0 0.15 0.15 {}
T {minimum logic} 148 166 0 0 0.15 0.15 {}
T {hvt 1.18u: off while powered down} 348 -174 0 0 0.15 0.15 {}
T {minimum logic} 348 226 0 0 0.15 0.15 {}
T {equal to the FBI leg pass} 600 -110 0 0 0.15 0.15 {}
T {PMOS half: restores the high level at ss} 600 120 0 0 0.15 0.15 {}
