v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -440 180 -440 {lab=VDD}
N 180 -440 480 -440 {lab=VDD}
N 480 -440 700 -440 {lab=VDD}
N 700 -440 1080 -440 {lab=VDD}
N -300 400 140 400 {lab=VSS}
N 140 400 400 400 {lab=VSS}
N 400 400 480 400 {lab=VSS}
N 480 400 700 400 {lab=VSS}
N 700 400 1080 400 {lab=VSS}
N 180 -370 180 -440 {lab=VDD}
N 180 -310 180 -290 {lab=P}
N 60 -290 100 -290 {lab=P}
N 100 -290 180 -290 {lab=P}
N 180 -290 240 -290 {lab=P}
N 240 -290 300 -290 {lab=P}
N 60 -270 60 -290 {lab=P}
N 300 -270 300 -290 {lab=P}
N 60 -210 60 -180 {lab=ENB}
N 300 -210 300 -180 {lab=ENB}
N 60 -180 140 -180 {lab=ENB}
N 140 -180 220 -180 {lab=ENB}
N 220 -180 300 -180 {lab=ENB}
N 300 -180 400 -180 {lab=ENB}
N 400 -180 420 -180 {lab=ENB}
N 420 -180 440 -180 {lab=ENB}
N 140 -90 140 -180 {lab=ENB}
N 140 -30 140 0 {lab=M}
N 140 0 140 30 {lab=M}
N 140 90 140 400 {lab=VSS}
N 400 -90 400 -180 {lab=ENB}
N 400 -30 400 400 {lab=VSS}
N -300 -60 20 -60 {lab=Q}
N 20 -60 100 -60 {lab=Q}
N 20 -60 20 -240 {lab=Q}
N -300 60 -20 60 {lab=QB}
N -20 60 100 60 {lab=QB}
N -20 60 -20 -400 {lab=QB}
N -20 -400 340 -400 {lab=QB}
N 340 -400 340 -240 {lab=QB}
N -300 -380 120 -380 {lab=SELP2}
N 120 -380 120 -340 {lab=SELP2}
N 120 -340 140 -340 {lab=SELP2}
N 120 -380 360 -380 {lab=SELP2}
N 360 -380 360 -60 {lab=SELP2}
N 220 -180 220 -160 {lab=}
N 140 0 220 0 {lab=M}
N 220 0 220 20 {lab=}
N 100 -290 100 -310 {lab=}
N 480 -330 480 -440 {lab=VDD}
N 480 330 480 400 {lab=VSS}
N 480 -270 480 -60 {lab=EN}
N 480 -60 480 270 {lab=EN}
N 440 -300 440 -180 {lab=ENB}
N 440 -180 440 300 {lab=ENB}
N 700 -330 700 -440 {lab=VDD}
N 700 330 700 400 {lab=VSS}
N 700 -270 700 0 {lab=L}
N 700 0 700 270 {lab=L}
N 660 -300 660 300 {lab=T}
N -300 -420 660 -420 {lab=T}
N 660 -420 660 -300 {lab=T}
N 940 -30 940 0 {lab=L}
N 940 0 940 30 {lab=L}
N 700 0 880 0 {lab=L}
N 880 0 940 0 {lab=L}
N 940 -90 1040 -90 {lab=X}
N 1040 -90 1040 0 {lab=X}
N 1040 0 1040 90 {lab=X}
N 1040 90 940 90 {lab=X}
N 1040 0 1140 0 {lab=X}
N 480 -60 580 -60 {lab=EN}
N 580 -60 800 -60 {lab=EN}
N 800 -60 900 -60 {lab=EN}
N 800 -60 800 -380 {lab=EN}
N 800 -380 1140 -380 {lab=EN}
N 440 300 440 385 {lab=ENB}
N 440 385 860 385 {lab=ENB}
N 860 385 860 60 {lab=ENB}
N 860 60 900 60 {lab=ENB}
N 880 0 880 350 {lab=L}
N 880 350 1000 350 {lab=L}
N 1000 350 1140 350 {lab=L}
N 580 -60 580 -40 {lab=}
N 1000 350 1000 330 {lab=}
C {devices/ipin.sym} -300 -420 0 0 {name=p1 lab=T}
C {devices/ipin.sym} -300 -60 0 0 {name=p2 lab=Q}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=QB}
C {devices/ipin.sym} -300 -380 0 0 {name=p4 lab=SELP2}
C {devices/opin.sym} 1140 0 0 0 {name=p5 lab=X}
C {devices/opin.sym} 1140 350 0 0 {name=p6 lab=L}
C {devices/opin.sym} 1140 -380 0 0 {name=p7 lab=EN}
C {devices/iopin.sym} -300 -440 0 1 {name=p8 lab=VDD}
C {devices/iopin.sym} -300 400 0 1 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 -340 0 0 {name=MA L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -340 0 1 {name=l10 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 -240 0 0 {name=MB L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 -240 0 1 {name=l11 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 -240 0 1 {name=MC L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 -240 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 120 -60 0 0 {name=MD L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -60 0 1 {name=l13 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 60 0 0 {name=ME L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 60 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 380 -60 0 0 {name=MF L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -60 0 1 {name=l15 lab=VSS}
C {devices/lab_wire.sym} 240 -290 0 0 {name=nP lab=P}
C {devices/lab_wire.sym} 140 0 0 0 {name=nM lab=M}
C {devices/lab_wire.sym} 420 -180 0 0 {name=nENB lab=ENB}
C {devices/capa.sym} 220 -130 0 0 {name=CwENB value=1f}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l19 lab=VSS}
C {devices/capa.sym} 220 50 0 0 {name=CwM value=1f}
C {devices/lab_pin.sym} 220 80 0 1 {name=l20 lab=VSS}
C {devices/capa.sym} 100 -340 2 0 {name=CwP value=1f}
C {devices/lab_pin.sym} 100 -370 0 1 {name=l21 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 460 -300 0 0 {name=MI L=0.15 W=1.18 nf=1 mult=1 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 300 0 0 {name=MJ L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 300 0 1 {name=l23 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 -300 0 0 {name=MLP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -300 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 300 0 0 {name=MLN L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 300 0 1 {name=l25 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 -60 0 0 {name=MS L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -60 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 920 60 0 0 {name=MPS L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 60 0 1 {name=l27 lab=VDD}
C {devices/capa.sym} 580 -10 0 0 {name=CwEN value=1f}
C {devices/lab_pin.sym} 580 20 0 1 {name=l28 lab=VSS}
C {devices/capa.sym} 1000 300 2 0 {name=CwL value=1f}
C {devices/lab_pin.sym} 1000 270 0 1 {name=l29 lab=VSS}
T {SELP2 forces this gate open} 188 -314 0 0 0.15 0.15 {}
T {select logic, series pair} 68 -214 0 0 0.15 0.15 {}
T {select logic, series pair} 292 -214 0 1 0.15 0.15 {}
T {select logic, series pair} 148 -34 0 0 0.15 0.15 {}
T {select logic, series pair} 148 86 0 0 0.15 0.15 {}
T {SELP2 forces this gate open} 408 -34 0 0 0.15 0.15 {}
T {hvt 1.18u: off while powered down} 488 -274 0 0 0.15 0.15 {}
T {minimum logic} 488 326 0 0 0.15 0.15 {}
T {weak: only the return edge} 708 -274 0 0 0.15 0.15 {}
T {W 0.84u: drives the shared node} 708 326 0 0 0.15 0.15 {}
T {NMOS pass: passes the falling edge} 960 -130 0 0 0.15 0.15 {}
T {PMOS half: restores the high level at ss} 960 130 0 0 0.15 0.15 {}
