v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -300 480 -300 {lab=VDD}
N 480 -300 720 -300 {lab=VDD}
N 720 -300 1000 -300 {lab=VDD}
N -200 300 100 300 {lab=VSS}
N 100 300 380 300 {lab=VSS}
N 380 300 620 300 {lab=VSS}
N 620 300 760 300 {lab=VSS}
N 760 300 860 300 {lab=VSS}
N 860 300 960 300 {lab=VSS}
N 960 300 1000 300 {lab=VSS}
N -200 120 100 120 {lab=IB}
N 100 120 380 120 {lab=IB}
N 380 120 380 150 {lab=IB}
N 380 120 440 120 {lab=IB}
N 440 120 440 180 {lab=IB}
N 420 180 440 180 {lab=IB}
N 440 180 580 180 {lab=IB}
N 380 210 380 300 {lab=VSS}
N 620 210 620 300 {lab=VSS}
N 480 70 480 100 {lab=TAIL}
N 480 100 550 100 {lab=TAIL}
N 550 100 620 100 {lab=TAIL}
N 620 100 720 100 {lab=TAIL}
N 720 100 720 70 {lab=TAIL}
N 620 100 620 150 {lab=TAIL}
N -200 40 100 40 {lab=IN}
N 100 40 440 40 {lab=IN}
N 480 -210 480 -300 {lab=VDD}
N 720 -210 720 -300 {lab=VDD}
N 520 -180 560 -180 {lab=MIR}
N 560 -180 680 -180 {lab=MIR}
N 560 -180 560 -120 {lab=MIR}
N 560 -120 480 -120 {lab=MIR}
N 480 -150 480 -120 {lab=MIR}
N 480 -120 480 -60 {lab=MIR}
N 480 -60 480 10 {lab=MIR}
N 720 -150 720 -60 {lab=OUT}
N 720 -60 720 10 {lab=OUT}
N 720 -60 800 -60 {lab=OUT}
N 800 -60 860 -60 {lab=OUT}
N 860 -60 960 -60 {lab=OUT}
N 960 -60 1100 -60 {lab=OUT}
N 760 40 800 40 {lab=OUT}
N 800 40 800 -60 {lab=OUT}
N 960 -60 960 70 {lab=OUT}
N 960 130 960 300 {lab=VSS}
N 100 120 100 140 {lab=IB}
N 100 200 100 300 {lab=VSS}
N 720 100 760 100 {lab=TAIL}
N 760 100 760 170 {lab=TAIL}
N 760 230 760 300 {lab=VSS}
N 480 -60 400 -60 {lab=MIR}
N 400 -60 400 -40 {lab=MIR}
N 100 40 100 20 {lab=IN}
N 860 -60 860 170 {lab=OUT}
N 860 230 860 300 {lab=VSS}
C {devices/ipin.sym} -200 40 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 1100 -60 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -200 120 0 1 {name=p3 lab=IB}
C {devices/iopin.sym} -200 -300 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 300 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 180 0 1 {name=M1 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 180 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 180 0 0 {name=M2 L=1 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 180 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 40 0 0 {name=M3 L=0.75 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 40 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 40 0 1 {name=M4 L=0.75 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 40 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -180 0 1 {name=M5 L=1.5 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 -180 0 0 {name=l10 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -180 0 0 {name=M6 L=1.5 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -180 0 1 {name=l11 lab=VDD}
C {devices/lab_wire.sym} 480 -60 0 0 {name=nMIR lab=MIR}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 100 0 0 {name=C1 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {devices/capa.sym} 100 170 0 0 {name=Cw1 value=3f}
C {devices/capa.sym} 760 200 0 0 {name=Cw2 value=1f}
C {devices/capa.sym} 400 -10 0 0 {name=Cw3 value=1f}
C {devices/lab_pin.sym} 400 20 0 0 {name=l13 lab=VSS}
C {devices/capa.sym} 100 -10 2 0 {name=Cw4 value=2f}
C {devices/lab_pin.sym} 100 -40 0 1 {name=l14 lab=VSS}
C {devices/capa.sym} 860 200 0 0 {name=Cw5 value=4f}
C {devices/lab_wire.sym} 550 100 0 0 {name=nTAIL lab=TAIL}
T {third of M2} 372 206 0 1 0.15 0.15 {}
T {30 uA, low Vdsat for headroom} 628 206 0 0 0.15 0.15 {}
T {lvt: 0.69 V input at ss} 432 66 0 1 0.15 0.15 {}
T {lvt: 0.69 V input at ss} 768 66 0 0 0.15 0.15 {}
T {lvt L 1.5u: headroom, offset at ff} 472 -154 0 1 0.15 0.15 {}
T {lvt L 1.5u: headroom, offset at ff} 728 -154 0 0 0.15 0.15 {}
T {62 fF: holds dump, settles with Cs} 980 150 0 0 0.15 0.15 {}
