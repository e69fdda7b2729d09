v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -120 -160 220 -160 {lab=VDD}
N 220 -160 480 -160 {lab=VDD}
N 480 -160 620 -160 {lab=VDD}
N -120 160 220 160 {lab=VSS}
N 220 160 300 160 {lab=VSS}
N 300 160 480 160 {lab=VSS}
N 480 160 600 160 {lab=VSS}
N 600 160 620 160 {lab=VSS}
N 220 -90 220 -160 {lab=VDD}
N 480 -90 480 -160 {lab=VDD}
N 220 90 220 160 {lab=VSS}
N 480 90 480 160 {lab=VSS}
N -120 0 160 0 {lab=IN}
N 180 -60 160 -60 {lab=IN}
N 160 -60 160 0 {lab=IN}
N 160 0 160 60 {lab=IN}
N 160 60 180 60 {lab=IN}
N 220 -30 220 0 {lab=OUTB}
N 220 0 220 30 {lab=OUTB}
N 220 0 300 0 {lab=OUTB}
N 300 0 340 0 {lab=OUTB}
N 340 0 420 0 {lab=OUTB}
N 440 -60 420 -60 {lab=OUTB}
N 420 -60 420 0 {lab=OUTB}
N 420 0 420 60 {lab=OUTB}
N 420 60 440 60 {lab=OUTB}
N 340 0 340 120 {lab=OUTB}
N 340 120 720 120 {lab=OUTB}
N 480 -30 480 0 {lab=OUT}
N 480 0 480 30 {lab=OUT}
N 480 0 600 0 {lab=OUT}
N 600 0 720 0 {lab=OUT}
N 300 0 300 30 {lab=OUTB}
N 300 90 300 160 {lab=VSS}
N 600 0 600 30 {lab=OUT}
N 600 90 600 160 {lab=VSS}
C {devices/ipin.sym} -120 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 720 0 0 0 {name=p2 lab=OUT}
C {devices/opin.sym} 720 120 0 0 {name=p3 lab=OUTB}
C {devices/iopin.sym} -120 -160 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -120 160 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=M1 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l6 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 60 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 460 -60 0 0 {name=M3 L=0.15 W=2.8 nf=1 mult=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 480 -60 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 60 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 60 0 1 {name=l9 lab=VSS}
C {devices/capa.sym} 300 60 0 0 {name=Cw1 value=1f}
C {devices/capa.sym} 600 60 0 0 {name=Cw2 value=1f}
T {W 1.68u: Td near 100 ps loaded} 228 -34 0 0 0.15 0.15 {}
T {W 0.84u: Td near 100 ps loaded} 228 86 0 0 0.15 0.15 {}
T {hvt 2.8u: low leakage, Td of the standard 1.68u at tt and ss} 488 -110 0 0 0.15 0.15 {}
T {W 0.84u: Td near 100 ps loaded} 488 86 0 0 0.15 0.15 {}
