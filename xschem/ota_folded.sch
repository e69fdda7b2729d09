v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -420 320 -420 {lab=VDD}
N 320 -420 520 -420 {lab=VDD}
N 520 -420 720 -420 {lab=VDD}
N 720 -420 980 -420 {lab=VDD}
N 980 -420 1820 -420 {lab=VDD}
N 1820 -420 2100 -420 {lab=VDD}
N -200 420 120 420 {lab=VSS}
N 120 420 320 420 {lab=VSS}
N 320 420 520 420 {lab=VSS}
N 520 420 720 420 {lab=VSS}
N 720 420 980 420 {lab=VSS}
N 980 420 1420 420 {lab=VSS}
N 1420 420 1820 420 {lab=VSS}
N 1820 420 2100 420 {lab=VSS}
N 120 250 120 420 {lab=VSS}
N -200 160 -80 160 {lab=IB}
N -80 160 40 160 {lab=IB}
N 40 160 120 160 {lab=IB}
N 120 160 120 190 {lab=IB}
N 40 160 40 340 {lab=IB}
N 40 340 80 340 {lab=IB}
N 80 340 280 340 {lab=IB}
N 280 340 480 340 {lab=IB}
N 80 220 80 340 {lab=IB}
N 320 -330 320 -420 {lab=VDD}
N 320 250 320 420 {lab=VSS}
N 320 -270 320 -225 {lab=X3}
N 320 -225 320 -200 {lab=X3}
N 320 -200 320 -180 {lab=X3}
N 320 -120 320 -60 {lab=PB1}
N 320 -60 320 0 {lab=PB1}
N 320 0 320 40 {lab=PB1}
N 320 40 320 190 {lab=PB1}
N 280 -300 280 -60 {lab=PB1}
N 280 -60 320 -60 {lab=PB1}
N 280 220 280 340 {lab=IB}
N 520 -330 520 -420 {lab=VDD}
N 520 250 520 420 {lab=VSS}
N 520 -270 520 -240 {lab=PB2}
N 520 -240 520 -150 {lab=PB2}
N 520 -150 520 0 {lab=PB2}
N 520 0 520 40 {lab=PB2}
N 520 40 520 190 {lab=PB2}
N 480 -300 480 -240 {lab=PB2}
N 480 -240 520 -240 {lab=PB2}
N 520 -150 360 -150 {lab=PB2}
N 480 220 480 340 {lab=IB}
N 720 -330 720 -420 {lab=VDD}
N 720 250 720 420 {lab=VSS}
N 720 -270 720 0 {lab=NB2}
N 720 0 720 40 {lab=NB2}
N 720 40 720 160 {lab=NB2}
N 720 160 720 190 {lab=NB2}
N 680 220 680 160 {lab=NB2}
N 680 160 720 160 {lab=NB2}
N 980 -330 980 -420 {lab=VDD}
N 1820 -330 1820 -420 {lab=VDD}
N 980 250 980 420 {lab=VSS}
N 1820 250 1820 420 {lab=VSS}
N 980 -270 980 -230 {lab=FL}
N 980 -230 980 -180 {lab=FL}
N 1820 -270 1820 -230 {lab=FR}
N 1820 -230 1820 -180 {lab=FR}
N 980 -120 980 -50 {lab=OL}
N 980 -50 980 30 {lab=OL}
N 1820 -120 1820 -50 {lab=OUT}
N 1820 -50 1820 30 {lab=OUT}
N 980 90 980 150 {lab=SL}
N 980 150 980 190 {lab=SL}
N 1820 90 1820 150 {lab=SR}
N 1820 150 1820 190 {lab=SR}
N 1020 220 1180 220 {lab=OL}
N 1180 220 1780 220 {lab=OL}
N 980 -50 1050 -50 {lab=OL}
N 1050 -50 1180 -50 {lab=OL}
N 1180 -50 1180 220 {lab=OL}
N 1280 -50 1280 -230 {lab=FL}
N 1280 -230 1180 -230 {lab=FL}
N 1180 -230 1080 -230 {lab=FL}
N 1080 -230 980 -230 {lab=FL}
N 1520 -50 1520 -230 {lab=FR}
N 1520 -230 1620 -230 {lab=FR}
N 1620 -230 1720 -230 {lab=FR}
N 1720 -230 1820 -230 {lab=FR}
N 1280 10 1280 40 {lab=TAIL}
N 1280 40 1300 40 {lab=TAIL}
N 1300 40 1340 40 {lab=TAIL}
N 1340 40 1420 40 {lab=TAIL}
N 1420 40 1520 40 {lab=TAIL}
N 1520 40 1520 10 {lab=TAIL}
N 1420 40 1420 80 {lab=TAIL}
N 1420 140 1420 420 {lab=VSS}
N -200 -350 1240 -350 {lab=INP}
N 1240 -350 1340 -350 {lab=INP}
N 1340 -350 1340 -20 {lab=INP}
N 1340 -20 1320 -20 {lab=INP}
N -200 -380 1420 -380 {lab=INN}
N 1420 -380 1460 -380 {lab=INN}
N 1460 -380 1460 -20 {lab=INN}
N 1460 -20 1480 -20 {lab=INN}
N 1820 -50 2000 -50 {lab=OUT}
N 2000 -50 2200 -50 {lab=OUT}
N 1240 -350 1240 -330 {lab=}
N 1420 -380 1420 -360 {lab=}
N 2000 -50 2000 -30 {lab=}
N -80 160 -80 180 {lab=}
N 320 0 400 0 {lab=PB1}
N 400 0 400 20 {lab=}
N 520 0 600 0 {lab=PB2}
N 600 0 600 20 {lab=}
N 720 0 800 0 {lab=NB2}
N 800 0 800 20 {lab=}
N 1300 40 1300 60 {lab=}
N 320 -225 400 -225 {lab=X3}
N 400 -225 400 -205 {lab=}
N 1180 -230 1180 -250 {lab=}
N 1620 -230 1620 -250 {lab=}
N 1180 220 1180 300 {lab=OL}
N 1180 300 1180 320 {lab=}
N 980 150 1040 150 {lab=SL}
N 1040 150 1100 150 {lab=SL}
N 1100 150 1100 130 {lab=}
N 1820 150 1760 150 {lab=SR}
N 1760 150 1700 150 {lab=SR}
N 1700 150 1700 130 {lab=}
C {devices/ipin.sym} -200 -350 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -200 -380 0 0 {name=p2 lab=INN}
C {devices/opin.sym} 2200 -50 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -200 160 0 1 {name=p4 lab=IB}
C {devices/iopin.sym} -200 -420 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 420 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 220 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 220 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M3 L=0.35 W=3.5 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 340 -150 0 1 {name=M19 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l9 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 220 0 0 {name=M2 L=0.5 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=M7 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l11 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 220 0 0 {name=M6 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 220 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=M4 L=0.35 W=1.17 nf=1 mult=1 ad=0.3393 as=0.3393 pd=2.92 ps=2.92 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l13 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 220 0 0 {name=M5 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 220 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l15 lab=PB1}
C {devices/lab_wire.sym} 320 40 0 0 {name=nPB1 lab=PB1}
C {devices/lab_wire.sym} 520 40 0 0 {name=nPB2 lab=PB2}
C {devices/lab_wire.sym} 720 40 0 0 {name=nNB2 lab=NB2}
C {devices/lab_wire.sym} 320 -200 0 0 {name=nX3 lab=X3}
C {sky130_fd_pr/pfet_01v8.sym} 960 -300 0 0 {name=M9 L=0.35 W=14 nf=4 mult=1 ad=2.03 as=3.045 pd=15.16 ps=22.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -300 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 -150 0 0 {name=M13 L=0.25 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -150 0 1 {name=l21 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 60 0 0 {name=M15 L=0.2 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 60 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 220 0 1 {name=M17 L=0.25 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 220 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -300 0 1 {name=M10 L=0.35 W=14 nf=4 mult=1 ad=2.03 as=3.045 pd=15.16 ps=22.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -150 0 1 {name=M14 L=0.25 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -150 0 0 {name=l25 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1840 60 0 1 {name=M16 L=0.2 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 60 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 220 0 0 {name=M18 L=0.25 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 220 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 940 -300 0 0 {name=l28 lab=PB1}
C {devices/lab_pin.sym} 940 -150 0 0 {name=l29 lab=PB2}
C {devices/lab_pin.sym} 940 60 0 0 {name=l30 lab=NB2}
C {devices/lab_pin.sym} 1860 -300 0 1 {name=l31 lab=PB1}
C {devices/lab_pin.sym} 1860 -150 0 1 {name=l32 lab=PB2}
C {devices/lab_pin.sym} 1860 60 0 1 {name=l33 lab=NB2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -20 0 1 {name=M11 L=0.25 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 -20 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -20 0 0 {name=M12 L=0.25 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -20 0 1 {name=l35 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 110 0 0 {name=M8 L=0.5 W=6 nf=3 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 110 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 1380 110 0 0 {name=l37 lab=IB}
C {devices/lab_wire.sym} 1050 -50 0 0 {name=nOL lab=OL}
C {devices/lab_wire.sym} 1340 40 0 0 {name=nTAIL lab=TAIL}
C {devices/capa.sym} 1240 -300 0 0 {name=Cw1 value=2f}
C {devices/lab_pin.sym} 1240 -270 0 1 {name=l40 lab=VSS}
C {devices/capa.sym} 1420 -330 0 0 {name=Cw2 value=2f}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l41 lab=VSS}
C {devices/capa.sym} 2000 0 0 0 {name=Cw3 value=3f}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l42 lab=VSS}
C {devices/capa.sym} -80 210 0 0 {name=Cw4 value=2f}
C {devices/lab_pin.sym} -80 240 0 1 {name=l43 lab=VSS}
C {devices/capa.sym} 400 50 0 0 {name=Cw5 value=2f}
C {devices/lab_pin.sym} 400 80 0 1 {name=l44 lab=VSS}
C {devices/capa.sym} 600 50 0 0 {name=Cw6 value=2f}
C {devices/lab_pin.sym} 600 80 0 1 {name=l45 lab=VSS}
C {devices/capa.sym} 800 50 0 0 {name=Cw7 value=2f}
C {devices/lab_pin.sym} 800 80 0 1 {name=l46 lab=VSS}
C {devices/capa.sym} 1300 90 0 0 {name=Cw8 value=1f}
C {devices/lab_pin.sym} 1300 120 0 1 {name=l47 lab=VSS}
C {devices/capa.sym} 400 -175 0 0 {name=Cw9 value=1f}
C {devices/lab_pin.sym} 400 -145 0 1 {name=l48 lab=VSS}
C {devices/capa.sym} 1180 -280 2 0 {name=Cw10 value=1f}
C {devices/lab_pin.sym} 1180 -310 0 1 {name=l49 lab=VSS}
C {devices/capa.sym} 1620 -280 2 0 {name=Cw11 value=1f}
C {devices/lab_pin.sym} 1620 -310 0 1 {name=l50 lab=VSS}
C {devices/capa.sym} 1180 350 0 0 {name=Cw12 value=2f}
C {devices/lab_pin.sym} 1180 380 0 1 {name=l51 lab=VSS}
C {devices/capa.sym} 1100 100 2 0 {name=Cw13 value=1f}
C {devices/lab_pin.sym} 1100 70 0 1 {name=l52 lab=VSS}
C {devices/capa.sym} 1700 100 2 0 {name=Cw14 value=1f}
C {devices/lab_pin.sym} 1700 70 0 1 {name=l53 lab=VSS}
C {devices/lab_wire.sym} 1080 -230 0 0 {name=nFL lab=FL}
C {devices/lab_wire.sym} 1720 -230 0 0 {name=nFR lab=FR}
C {devices/lab_wire.sym} 1040 150 0 0 {name=nSL lab=SL}
C {devices/lab_wire.sym} 1760 150 0 0 {name=nSR lab=SR}
T {unit: 10 uA, Vov 0.15 V} 128 246 0 0 0.15 0.15 {}
T {one finger of M9: 1/4} 328 -274 0 0 0.15 0.15 {}
T {copies M13: M3 VSD as M9} 312 -124 0 1 0.15 0.15 {}
T {7.5 uA reference for M9} 328 246 0 0 0.15 0.15 {}
T {W/L small: VSD margin for M9} 528 -274 0 0 0.15 0.15 {}
T {quarter unit: 2.5 uA} 528 246 0 0 0.15 0.15 {}
T {2.5 uA into cascode bias} 728 -274 0 0 0.15 0.15 {}
T {W/L small: VDS margin for M17} 728 246 0 0 0.15 0.15 {}
T {30 uA, small fold node cap} 988 -274 0 0 0.15 0.15 {}
T {L 0.25u: fold node pole} 988 -124 0 0 0.15 0.15 {}
T {15 uA cascode} 988 86 0 0 0.15 0.15 {}
T {L 0.25u: mirror pole} 968 246 0 1 0.15 0.15 {}
T {matches M9} 1812 -274 0 1 0.15 0.15 {}
T {matches M13} 1812 -124 0 1 0.15 0.15 {}
T {matches M15} 1812 86 0 1 0.15 0.15 {}
T {matches M17} 1832 246 0 0 0.15 0.15 {}
T {lvt: 0.81 V common mode at ss} 1272 6 0 1 0.15 0.15 {}
T {gm sets UGF near 200 MHz} 1528 6 0 0 0.15 0.15 {}
T {three units: 30 uA} 1428 136 0 0 0.15 0.15 {}
