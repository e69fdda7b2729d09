v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -440 20 -440 {lab=VDD}
N 20 -440 180 -440 {lab=VDD}
N 180 -440 480 -440 {lab=VDD}
N 480 -440 700 -440 {lab=VDD}
N 700 -440 1080 -440 {lab=VDD}
N -300 400 220 400 {lab=VSS}
N 220 400 480 400 {lab=VSS}
N 480 400 700 400 {lab=VSS}
N 700 400 1080 400 {lab=VSS}
N 20 -330 20 -440 {lab=VDD}
N 180 -330 180 -440 {lab=VDD}
N 20 -240 180 -240 {lab=ENB}
N 180 -240 220 -240 {lab=ENB}
N 220 -240 300 -240 {lab=ENB}
N 300 -240 400 -240 {lab=ENB}
N 400 -240 440 -240 {lab=ENB}
N 20 -270 20 -240 {lab=ENB}
N 180 -270 180 -240 {lab=ENB}
N 220 -110 220 -240 {lab=ENB}
N 220 -50 220 10 {lab=M0}
N 220 10 220 70 {lab=M0}
N 220 130 220 400 {lab=VSS}
N -300 -80 -60 -80 {lab=D}
N -60 -80 180 -80 {lab=D}
N -60 -80 -60 -300 {lab=D}
N -60 -300 -20 -300 {lab=D}
N -300 100 -100 100 {lab=SELP2B}
N -100 100 180 100 {lab=SELP2B}
N -100 100 -100 -350 {lab=SELP2B}
N -100 -350 120 -350 {lab=SELP2B}
N 120 -350 120 -300 {lab=SELP2B}
N 120 -300 140 -300 {lab=SELP2B}
N 480 -330 480 -440 {lab=VDD}
N 480 330 480 400 {lab=VSS}
N 480 -270 480 -60 {lab=EN}
N 480 -60 480 270 {lab=EN}
N 440 -300 440 -240 {lab=ENB}
N 440 -240 440 300 {lab=ENB}
N 700 -330 700 -440 {lab=VDD}
N 700 330 700 400 {lab=VSS}
N 700 -270 700 0 {lab=L}
N 700 0 700 270 {lab=L}
N 660 -300 660 300 {lab=T}
N -300 -400 660 -400 {lab=T}
N 660 -400 660 -300 {lab=T}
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
N 300 -240 300 -220 {lab=}
N 220 10 380 10 {lab=M0}
N 380 10 380 30 {lab=}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=T}
C {devices/ipin.sym} -300 -80 0 0 {name=p2 lab=D}
C {devices/ipin.sym} -300 100 0 0 {name=p3 lab=SELP2B}
C {devices/opin.sym} 1140 0 0 0 {name=p4 lab=X}
C {devices/opin.sym} 1140 350 0 0 {name=p5 lab=L}
C {devices/opin.sym} 1140 -380 0 0 {name=p6 lab=EN}
C {devices/iopin.sym} -300 -440 0 1 {name=p7 lab=VDD}
C {devices/iopin.sym} -300 400 0 1 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l9 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -80 0 0 {name=MN0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -80 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 -300 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -300 0 1 {name=l11 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 100 0 1 {name=l12 lab=VSS}
C {devices/lab_wire.sym} 220 10 0 0 {name=nM0 lab=M0}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 460 -300 0 0 {name=MI L=0.15 W=1.18 nf=1 mult=1 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 300 0 0 {name=MJ L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 300 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 -300 0 0 {name=MLP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -300 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 300 0 0 {name=MLN L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 300 0 1 {name=l17 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 -60 0 0 {name=MS L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -60 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 920 60 0 0 {name=MPS L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 60 0 1 {name=l19 lab=VDD}
C {devices/capa.sym} 580 -10 0 0 {name=CwEN value=1f}
C {devices/lab_pin.sym} 580 20 0 1 {name=l20 lab=VSS}
C {devices/capa.sym} 1000 300 2 0 {name=CwL value=1f}
C {devices/lab_pin.sym} 1000 270 0 1 {name=l21 lab=VSS}
C {devices/lab_wire.sym} 400 -240 0 0 {name=nENB lab=ENB}
C {devices/capa.sym} 300 -190 0 0 {name=CwENB value=1f}
C {devices/lab_pin.sym} 300 -160 0 1 {name=l23 lab=VSS}
C {devices/capa.sym} 380 60 0 0 {name=CwM0 value=1f}
C {devices/lab_pin.sym} 380 90 0 1 {name=l24 lab=VSS}
T {select logic, parallel pull-up} 28 -274 0 0 0.15 0.15 {}
T {stack sized for a fast open} 228 -54 0 0 0.15 0.15 {}
T {select logic, parallel pull-up} 188 -274 0 0 0.15 0.15 {}
T {stack sized for a fast open} 228 126 0 0 0.15 0.15 {}
T {hvt 1.18u: off while powered down} 488 -274 0 0 0.15 0.15 {}
T {minimum logic} 488 326 0 0 0.15 0.15 {}
T {weak: only the return edge} 708 -274 0 0 0.15 0.15 {}
T {W 0.84u: drives the shared node} 708 326 0 0 0.15 0.15 {}
T {NMOS pass: passes the falling edge} 960 -130 0 0 0.15 0.15 {}
T {PMOS half: restores the high level at ss} 960 130 0 0 0.15 0.15 {}
