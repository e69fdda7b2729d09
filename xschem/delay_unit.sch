v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -260 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 140 -220 0 0 {name=p2 lab=OUT}
C {devices/opin.sym} 140 -180 0 0 {name=p3 lab=OUTB}
C {devices/iopin.sym} 40 -140 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 40 -100 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M1 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 420 230 0 1 {name=l2 lab=OUTB}
C {devices/lab_pin.sym} 420 200 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 380 200 0 0 {name=l4 lab=IN}
T {W 0.84u: Td near 100 ps loaded} 500 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 200 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 170 0 1 {name=l5 lab=OUTB}
C {devices/lab_pin.sym} 840 230 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 840 200 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 800 200 0 0 {name=l8 lab=IN}
T {W 0.84u: Td near 100 ps loaded} 920 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 200 0 0 {name=M3 L=0.15 W=2.8 nf=1 mult=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l10 lab=OUT}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l12 lab=OUTB}
T {hvt 2.8u: low leakage, Td of the standard 1.68u at tt and ss} 1340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 200 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 170 0 1 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 1680 230 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1680 200 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1640 200 0 0 {name=l16 lab=OUTB}
T {W 0.84u: Td near 100 ps loaded} 1760 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 500 0 0 {name=Cw1 value=1f}
C {devices/lab_pin.sym} 400 470 0 1 {name=l17 lab=OUTB}
C {devices/lab_pin.sym} 400 530 0 1 {name=l18 lab=VSS}
C {devices/capa.sym} 600 500 0 0 {name=Cw2 value=1f}
C {devices/lab_pin.sym} 600 470 0 1 {name=l19 lab=OUT}
C {devices/lab_pin.sym} 600 530 0 1 {name=l20 lab=VSS}
