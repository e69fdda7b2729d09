v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -80 230 -80 250 {lab=TAIL}
N -80 250 20 250 {lab=TAIL}
N 20 250 20 270 {lab=TAIL}
N 20 250 120 250 {lab=TAIL}
N 120 250 120 230 {lab=TAIL}
N -80 130 -80 170 {lab=XP}
N 120 130 120 170 {lab=XN}
N -80 30 -80 50 {lab=LP}
N -80 50 -80 60 {lab=LP}
N -80 60 -80 70 {lab=LP}
N 120 30 120 40 {lab=LN}
N 120 40 120 50 {lab=LN}
N 120 50 120 70 {lab=LN}
N -120 0 -120 40 {lab=LN}
N -120 40 -120 100 {lab=LN}
N -120 40 120 40 {lab=LN}
N 160 0 160 60 {lab=LP}
N 160 60 160 100 {lab=LP}
N -80 60 160 60 {lab=LP}
N -80 -30 -80 -100 {lab=VDD}
N 120 -30 120 -100 {lab=VDD}
N 20 330 20 460 {lab=VSS}
N -200 30 -200 50 {lab=LP}
N -200 50 -80 50 {lab=LP}
N 220 30 220 50 {lab=LN}
N 220 50 120 50 {lab=LN}
N -300 150 -80 150 {lab=XP}
N 320 150 120 150 {lab=XN}
N -200 -30 -200 -100 {lab=VDD}
N 220 -30 220 -100 {lab=VDD}
N -300 90 -300 -100 {lab=VDD}
N 320 90 320 -100 {lab=VDD}
N -420 230 -400 230 {lab=CLK}
N -400 230 -400 290 {lab=CLK}
N -400 290 -420 290 {lab=CLK}
N 440 230 420 230 {lab=CLK}
N 420 230 420 290 {lab=CLK}
N 420 290 440 290 {lab=CLK}
N -400 290 -400 380 {lab=CLK}
N 420 290 420 380 {lab=CLK}
N -560 380 -400 380 {lab=CLK}
N -400 380 -360 380 {lab=CLK}
N -360 380 -40 380 {lab=CLK}
N -40 380 360 380 {lab=CLK}
N 360 380 420 380 {lab=CLK}
N -360 380 -360 120 {lab=CLK}
N -360 120 -360 0 {lab=CLK}
N -360 0 -240 0 {lab=CLK}
N -360 120 -340 120 {lab=CLK}
N -40 380 -40 300 {lab=CLK}
N -40 300 -20 300 {lab=CLK}
N 360 380 360 120 {lab=CLK}
N 360 120 360 0 {lab=CLK}
N 360 0 260 0 {lab=CLK}
N -560 200 -480 200 {lab=INP}
N -480 200 -120 200 {lab=INP}
N -480 200 -480 260 {lab=INP}
N -480 260 -460 260 {lab=INP}
N -560 420 500 420 {lab=INN}
N 500 420 500 260 {lab=INN}
N 500 260 480 260 {lab=INN}
N 500 260 500 200 {lab=INN}
N 500 200 160 200 {lab=INN}
N 160 60 600 60 {lab=LP}
N 600 60 600 -50 {lab=LP}
N 600 -50 660 -50 {lab=LP}
N 220 50 580 50 {lab=LN}
N 580 50 580 250 {lab=LN}
N 580 250 660 250 {lab=LN}
N 740 -50 840 -50 {lab=SP}
N 840 -50 940 -50 {lab=SP}
N 740 250 840 250 {lab=SN}
N 840 250 840 230 {lab=SN}
N 840 230 940 230 {lab=SN}
N 1060 -50 1160 -50 {lab=OUTB}
N 1160 -50 1300 -50 {lab=OUTB}
N 1060 230 1180 230 {lab=OUT}
N 1180 230 1300 230 {lab=OUT}
N 1180 230 1180 120 {lab=OUT}
N 1180 120 900 120 {lab=OUT}
N 900 120 900 -30 {lab=OUT}
N 900 -30 940 -30 {lab=OUT}
N 1160 -50 1160 140 {lab=OUTB}
N 1160 140 920 140 {lab=OUTB}
N 920 140 920 250 {lab=OUTB}
N 920 250 940 250 {lab=OUTB}
N -560 -100 -300 -100 {lab=VDD}
N -300 -100 -200 -100 {lab=VDD}
N -200 -100 -80 -100 {lab=VDD}
N -80 -100 120 -100 {lab=VDD}
N 120 -100 220 -100 {lab=VDD}
N 220 -100 320 -100 {lab=VDD}
N -560 460 20 460 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 300 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 200 0 0 {name=M2 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 200 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 200 0 1 {name=M3 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 200 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 100 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 140 100 0 1 {name=M5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 100 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 0 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 0 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 140 0 0 1 {name=M7 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 0 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -220 0 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -200 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 1 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 0 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -320 120 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -300 120 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 340 120 0 1 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -440 260 0 0 {name=M24 L=0.5 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -420 260 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 260 0 1 {name=M25 L=0.5 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 260 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {inverter_0p5_0p42.sym} 700 -50 0 0 {name=XIP}
C {inverter_0p5_0p42.sym} 700 250 0 0 {name=XIN}
C {nor2_hvt_1p4_0p42.sym} 1000 -40 0 0 {name=XNORB}
C {nor2_hvt_1p4_0p42.sym} 1000 240 0 0 {name=XNORO}
C {devices/lab_pin.sym} 700 -90 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 -10 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 210 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 290 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 -90 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 10 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 190 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 290 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {equal inverters on LP and LN} 640 -120 0 0 0.2 0.2 {}
T {NOR latch holds the decision} 940 -120 0 0 0.2 0.2 {}
T {M1: W 2u: fast regeneration at ss} 40 320 0 0 0.15 0.15 {}
T {M2: lvt: 0.69 V input at ss} -260 210 0 0 0.15 0.15 {}
T {M3: W 2u L 0.5u: offset and kickback} 180 210 0 0 0.15 0.15 {}
T {M4: W 1u: regeneration gm} -260 110 0 0 0.15 0.15 {}
T {M5: matches M4} 180 110 0 0 0.15 0.15 {}
T {M6: W 1u: regeneration gm} -80 -60 0 0 0.15 0.15 {}
T {M7: matches M6} 180 -60 0 0 0.15 0.15 {}
T {M8: reset within half period} -340 -40 0 0 0.15 0.15 {}
T {M9: reset within half period} 260 -40 0 0 0.15 0.15 {}
T {M10: resets input drains} -500 90 0 0 0.15 0.15 {}
T {M11: resets input drains} 380 90 0 0 0.15 0.15 {}
T {M24: returns channel charge at CLK rise} -560 300 0 0 0.15 0.15 {}
T {M25: matches M24} 480 300 0 0 0.15 0.15 {}
C {devices/ipin.sym} -560 380 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -560 200 0 0 {name=p2 lab=INP}
C {devices/ipin.sym} -560 420 0 0 {name=p3 lab=INN}
C {devices/opin.sym} 1300 230 0 0 {name=p4 lab=OUT}
C {devices/opin.sym} 1300 -50 0 0 {name=p5 lab=OUTB}
C {devices/iopin.sym} -560 -100 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -560 460 0 0 {name=p7 lab=VSS}
C {devices/lab_wire.sym} -30 250 0 0 {name=nTAIL sig_type=std_logic lab=TAIL}
C {devices/lab_wire.sym} -190 150 0 0 {name=nXP sig_type=std_logic lab=XP}
C {devices/lab_wire.sym} 220 150 0 0 {name=nXN sig_type=std_logic lab=XN}
C {devices/lab_wire.sym} 380 60 0 0 {name=nLP sig_type=std_logic lab=LP}
C {devices/lab_wire.sym} 400 50 0 0 {name=nLN sig_type=std_logic lab=LN}
C {devices/lab_wire.sym} 790 -50 0 0 {name=nSP sig_type=std_logic lab=SP}
C {devices/lab_wire.sym} 790 250 0 0 {name=nSN sig_type=std_logic lab=SN}
