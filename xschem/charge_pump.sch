v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -40 200 40 200 {lab=IB}
N 40 200 120 200 {lab=IB}
N 120 200 120 230 {lab=IB}
N 40 380 80 380 {lab=IB}
N 40 200 40 380 {lab=IB}
N 120 290 120 320 {lab=NB}
N 120 320 120 340 {lab=NB}
N 120 340 120 350 {lab=NB}
N 120 320 200 320 {lab=NB}
N 200 320 200 430 {lab=NB}
N 200 430 200 480 {lab=NB}
N 160 480 200 480 {lab=NB}
N 120 410 120 430 {lab=NX}
N 120 430 120 450 {lab=NX}
N 120 510 120 560 {lab=VSS}
N 420 510 420 560 {lab=VSS}
N 420 410 420 430 {lab=NM1}
N 420 430 420 450 {lab=NM1}
N 420 310 420 330 {lab=NM2}
N 420 330 420 350 {lab=NM2}
N 420 210 420 230 {lab=NM}
N 420 230 420 250 {lab=NM}
N 200 430 360 430 {lab=NB}
N 360 280 360 380 {lab=NB}
N 360 380 360 430 {lab=NB}
N 360 430 360 480 {lab=NB}
N 360 280 380 280 {lab=NB}
N 360 380 380 380 {lab=NB}
N 360 480 380 480 {lab=NB}
N 120 200 340 200 {lab=IB}
N 340 180 340 200 {lab=IB}
N 340 180 380 180 {lab=IB}
N 420 120 420 135 {lab=PC}
N 420 135 420 140 {lab=PC}
N 420 140 420 150 {lab=PC}
N 420 135 500 135 {lab=PC}
N 500 -100 500 0 {lab=PC}
N 500 0 500 135 {lab=PC}
N 500 -100 720 -100 {lab=PC}
N 460 0 500 0 {lab=PC}
N 420 30 420 45 {lab=PB}
N 420 45 420 50 {lab=PB}
N 420 50 420 60 {lab=PB}
N 340 45 420 45 {lab=PB}
N 340 -200 340 -100 {lab=PB}
N 340 -100 340 45 {lab=PB}
N 340 -200 380 -200 {lab=PB}
N 340 -100 380 -100 {lab=PB}
N 420 -70 420 -50 {lab=PX}
N 420 -50 420 -30 {lab=PX}
N 420 -170 420 -150 {lab=PX1}
N 420 -150 420 -130 {lab=PX1}
N 420 -280 420 -230 {lab=VDD}
N 760 -280 760 -230 {lab=VDD}
N 760 -170 760 -150 {lab=PS}
N 760 -150 760 -130 {lab=PS}
N 760 -70 760 -40 {lab=SP}
N 700 -40 700 0 {lab=SP}
N 700 -40 760 -40 {lab=SP}
N 760 -40 800 -40 {lab=SP}
N 800 -40 900 -40 {lab=SP}
N 900 -40 900 0 {lab=SP}
N 700 60 700 130 {lab=OUT}
N 700 130 700 200 {lab=OUT}
N 620 130 700 130 {lab=OUT}
N 900 60 900 130 {lab=DUMP}
N 900 130 900 200 {lab=DUMP}
N 900 130 980 130 {lab=DUMP}
N 700 260 700 290 {lab=SN}
N 700 290 760 290 {lab=SN}
N 760 290 800 290 {lab=SN}
N 800 290 900 290 {lab=SN}
N 900 260 900 290 {lab=SN}
N 760 290 760 350 {lab=SN}
N 760 410 760 430 {lab=NS}
N 760 430 760 450 {lab=NS}
N 760 510 760 560 {lab=VSS}
N 680 -200 720 -200 {lab=PB}
N 680 480 720 480 {lab=NB}
N 680 380 720 380 {lab=IB}
N 620 30 660 30 {lab=UPB}
N 820 30 860 30 {lab=UP}
N 620 230 660 230 {lab=DN}
N 820 230 860 230 {lab=DNB}
N -40 -280 420 -280 {lab=VDD}
N 420 -280 760 -280 {lab=VDD}
N -40 560 120 560 {lab=VSS}
N 120 560 420 560 {lab=VSS}
N 420 560 760 560 {lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 260 0 0 {name=R1 W=0.35 L=35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 260 0 0 {name=l1 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 380 0 0 {name=M1 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 380 0 1 {name=l2 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 140 480 0 1 {name=M2 L=2.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 480 0 0 {name=l3 lab=VSS}
C {devices/iopin.sym} -40 200 0 1 {name=p4 lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=M7 L=2.5 W=12 nf=3 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 480 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 380 0 0 {name=M8 L=2.5 W=12 nf=3 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 380 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 280 0 0 {name=M9 L=2.5 W=12 nf=3 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 280 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 180 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 180 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 90 0 0 {name=R2 W=0.35 L=29 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 90 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 0 0 1 {name=M11 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 0 0 0 {name=l10 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -100 0 0 {name=M13 L=3 W=30 nf=2 mult=1 ad=4.35 as=8.7 pd=30.58 ps=61.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l11 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=M12 L=3 W=30 nf=2 mult=1 ad=4.35 as=8.7 pd=30.58 ps=61.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 -200 0 0 {name=M14 L=3 W=94.2 nf=6 mult=1 ad=13.659 as=18.212 pd=95.94 ps=127.92 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 -200 0 1 {name=l13 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 -100 0 0 {name=M15 L=0.5 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 -100 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 680 30 0 0 {name=M16 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 30 0 1 {name=l15 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 880 30 0 0 {name=M17 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 30 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 230 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 230 0 1 {name=l17 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 230 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 230 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 380 0 0 {name=M4 L=0.5 W=6 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 380 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 480 0 0 {name=M3 L=2.5 W=24 nf=6 mult=1 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 480 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l21 lab=PB}
C {devices/lab_pin.sym} 680 480 0 0 {name=l22 lab=NB}
C {devices/lab_pin.sym} 680 380 0 0 {name=l23 lab=IB}
C {devices/iopin.sym} 620 130 0 1 {name=p24 lab=OUT}
C {devices/iopin.sym} 980 130 0 0 {name=p25 lab=DUMP}
C {devices/ipin.sym} 620 30 0 0 {name=p26 lab=UPB}
C {devices/ipin.sym} 820 30 0 0 {name=p27 lab=UP}
C {devices/ipin.sym} 620 230 0 0 {name=p28 lab=DN}
C {devices/ipin.sym} 820 230 0 0 {name=p29 lab=DNB}
C {devices/lab_wire.sym} 120 340 0 0 {name=l30 lab=NB}
C {devices/lab_wire.sym} 120 430 0 0 {name=l31 lab=NX}
C {devices/lab_wire.sym} 420 430 0 0 {name=l32 lab=NM1}
C {devices/lab_wire.sym} 420 330 0 0 {name=l33 lab=NM2}
C {devices/lab_wire.sym} 420 230 0 0 {name=l34 lab=NM}
C {devices/lab_wire.sym} 420 140 0 0 {name=l35 lab=PC}
C {devices/lab_wire.sym} 420 50 0 0 {name=l36 lab=PB}
C {devices/lab_wire.sym} 420 -50 0 0 {name=l37 lab=PX}
C {devices/lab_wire.sym} 420 -150 0 0 {name=l38 lab=PX1}
C {devices/lab_wire.sym} 760 -150 0 0 {name=l39 lab=PS}
C {devices/lab_wire.sym} 800 -40 0 0 {name=l40 lab=SP}
C {devices/lab_wire.sym} 800 290 0 0 {name=l41 lab=SN}
C {devices/lab_wire.sym} 760 430 0 0 {name=l42 lab=NS}
C {devices/iopin.sym} -40 -280 0 1 {name=p43 lab=VDD}
C {devices/iopin.sym} -40 560 0 1 {name=p44 lab=VSS}
T {35 kohm: 0.35 V for sink cascodes} 160 270 0 0 0.2 0.2 {}
T {sixth of M4: same density} 140 390 0 0 0.2 0.2 {}
T {sixth of M3: 10 uA diode} 180 490 0 0 0.2 0.2 {}
T {stack of three: 1/6 of M3} 440 490 0 0 0.2 0.2 {}
T {stack of three: 1/6 of M3} 440 390 0 0 0.2 0.2 {}
T {stack of three: 1/6 of M3} 440 290 0 0 0.2 0.2 {}
T {copies M1: stack sees the Vds of M3} 440 190 0 0 0.2 0.2 {}
T {29 kohm: 0.29 V for source cascodes} 460 100 0 0 0.2 0.2 {}
T {sixth of M15} 480 10 0 0 0.2 0.2 {}
T {stack of two: 1/6 of M14} 440 -90 0 0 0.2 0.2 {}
T {stack of two: 1/6 of M14} 440 -190 0 0 0.2 0.2 {}
T {283 um2 at gm/Id 7: mismatch} 780 -190 0 0 0.2 0.2 {}
T {W 24u: low Vdsat, shared drain} 780 -90 0 0 0.2 0.2 {}
T {small: its V1-dependent gate charge leaks C1} 720 40 0 0 0.2 0.2 {}
T {matches M16} 920 40 0 0 0.2 0.2 {}
T {small: its V1-dependent gate charge leaks C1} 720 240 0 0 0.2 0.2 {}
T {matches M5} 920 240 0 0 0.2 0.2 {}
T {W 6u: low Vdsat, small drain} 780 390 0 0 0.2 0.2 {}
T {60 um2 at gm/Id 8: mismatch} 780 490 0 0 0.2 0.2 {}
T {BIAS INPUT} -20 -240 0 0 0.25 0.25 {}
T {CASCODE BIAS} 300 -240 0 0 0.25 0.25 {}
T {PUMP} 640 -240 0 0 0.25 0.25 {}
