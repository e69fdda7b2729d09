v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -380 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} 40 -340 0 0 {name=p2 lab=D}
C {devices/ipin.sym} 40 -300 0 0 {name=p3 lab=DB}
C {devices/ipin.sym} 40 -260 0 0 {name=p4 lab=RST}
C {devices/opin.sym} 140 -220 0 0 {name=p5 lab=Q}
C {devices/opin.sym} 140 -180 0 0 {name=p6 lab=QB}
C {devices/iopin.sym} 40 -140 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} 40 -100 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 200 0 0 {name=M1 L=0.15 W=1.18 nf=1 mult=1 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 420 230 0 1 {name=l2 lab=DI}
C {devices/lab_pin.sym} 420 200 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 380 200 0 0 {name=l4 lab=D}
T {hvt 1.18u: taps cross high, low leakage} 500 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 170 0 1 {name=l5 lab=DI}
C {devices/lab_pin.sym} 840 230 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 840 200 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 800 200 0 0 {name=l8 lab=D}
T {input inverter: small tap load} 920 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 200 0 0 {name=M3 L=0.15 W=1.18 nf=1 mult=1 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l10 lab=DBI}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l12 lab=DB}
T {hvt 1.18u: taps cross high, low leakage} 1340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 200 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 170 0 1 {name=l13 lab=DBI}
C {devices/lab_pin.sym} 1680 230 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1680 200 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1640 200 0 0 {name=l16 lab=DB}
T {input inverter: small tap load} 1760 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 200 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 170 0 1 {name=l17 lab=TAIL}
C {devices/lab_pin.sym} 2100 230 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 2100 200 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 2060 200 0 0 {name=l20 lab=CLK}
T {W 2u: fast start of evaluation} 2180 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 170 0 1 {name=l21 lab=X1}
C {devices/lab_pin.sym} 2520 230 0 1 {name=l22 lab=TAIL}
C {devices/lab_pin.sym} 2520 200 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l24 lab=DBI}
T {W 0.84u: short aperture} 2600 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l25 lab=X2}
C {devices/lab_pin.sym} 420 430 0 1 {name=l26 lab=TAIL}
C {devices/lab_pin.sym} 420 400 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 380 400 0 0 {name=l28 lab=DI}
T {W 0.84u: short aperture} 500 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 400 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 370 0 1 {name=l29 lab=O1}
C {devices/lab_pin.sym} 840 430 0 1 {name=l30 lab=X1}
C {devices/lab_pin.sym} 840 400 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 800 400 0 0 {name=l32 lab=O2}
T {W 0.84u: fast regeneration} 920 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 400 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l33 lab=O2}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l34 lab=X2}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l36 lab=O1}
T {W 0.84u: fast regeneration} 1340 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 400 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 370 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1680 430 0 1 {name=l38 lab=O1}
C {devices/lab_pin.sym} 1680 400 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1640 400 0 0 {name=l40 lab=O2}
T {W 0.84u: fast regeneration} 1760 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 400 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 370 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 2100 430 0 1 {name=l42 lab=O2}
C {devices/lab_pin.sym} 2100 400 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 2060 400 0 0 {name=l44 lab=O1}
T {W 0.84u: fast regeneration} 2180 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 400 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 370 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 2520 430 0 1 {name=l46 lab=O1}
C {devices/lab_pin.sym} 2520 400 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 2480 400 0 0 {name=l48 lab=CLK}
T {precharge, minimum size} 2600 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 420 630 0 1 {name=l50 lab=O2}
C {devices/lab_pin.sym} 420 600 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 380 600 0 0 {name=l52 lab=CLK}
T {precharge, minimum size} 500 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 600 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 570 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 840 630 0 1 {name=l54 lab=X1}
C {devices/lab_pin.sym} 840 600 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 800 600 0 0 {name=l56 lab=CLK}
T {precharge, minimum size} 920 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 600 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 570 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1260 630 0 1 {name=l58 lab=X2}
C {devices/lab_pin.sym} 1260 600 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l60 lab=CLK}
T {precharge, minimum size} 1340 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 600 0 0 {name=M36 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 570 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1680 630 0 1 {name=l62 lab=CLKA}
C {devices/lab_pin.sym} 1680 600 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1640 600 0 0 {name=l64 lab=CLK}
T {late clock: ends the input window} 1760 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 600 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 570 0 1 {name=l65 lab=CLKA}
C {devices/lab_pin.sym} 2100 630 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 2100 600 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 2060 600 0 0 {name=l68 lab=CLK}
T {late clock: ends the input window} 2180 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2500 600 0 0 {name=M38 L=0.15 W=1.18 nf=1 mult=1 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 570 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 2520 630 0 1 {name=l70 lab=CLKL}
C {devices/lab_pin.sym} 2520 600 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l72 lab=CLKA}
T {hvt 1.18u: late clock, ends the input window} 2600 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l73 lab=CLKL}
C {devices/lab_pin.sym} 420 830 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 420 800 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 380 800 0 0 {name=l76 lab=CLKA}
T {late clock: ends the input window} 500 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 800 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 770 0 1 {name=l77 lab=X1}
C {devices/lab_pin.sym} 840 830 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 840 800 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 800 800 0 0 {name=l80 lab=CLKL}
T {grounds the latch after the window} 920 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 800 0 0 {name=M41 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 770 0 1 {name=l81 lab=X2}
C {devices/lab_pin.sym} 1260 830 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1260 800 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l84 lab=CLKL}
T {grounds the latch after the window} 1340 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1660 800 0 0 {name=M16 L=0.15 W=1.18 nf=1 mult=1 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 770 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1680 830 0 1 {name=l86 lab=RSTB}
C {devices/lab_pin.sym} 1680 800 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1640 800 0 0 {name=l88 lab=RST}
T {hvt 1.18u: reset inverter, RST high while powered down} 1760 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 800 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 770 0 1 {name=l89 lab=RSTB}
C {devices/lab_pin.sym} 2100 830 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 2100 800 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 2060 800 0 0 {name=l92 lab=RST}
T {reset inverter, both latches} 2180 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2500 800 0 0 {name=M18 L=0.15 W=1.18 nf=1 mult=1 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 770 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 2520 830 0 1 {name=l94 lab=S1}
C {devices/lab_pin.sym} 2520 800 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 2480 800 0 0 {name=l96 lab=O1}
T {hvt 1.18u: trips low, ignores the dip} 2600 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 1 {name=l97 lab=S1}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l100 lab=O1}
T {Wp = Wn: trips low, ignores the dip} 500 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1000 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 970 0 1 {name=l101 lab=QN}
C {devices/lab_pin.sym} 840 1030 0 1 {name=l102 lab=N1}
C {devices/lab_pin.sym} 840 1000 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 800 1000 0 0 {name=l104 lab=S1}
T {set, overpowers the keeper} 920 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1000 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 970 0 1 {name=l105 lab=N1}
C {devices/lab_pin.sym} 1260 1030 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 1260 1000 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l108 lab=QBN}
T {lockout of the other side} 1340 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1660 1000 0 0 {name=M22 L=0.15 W=1.18 nf=1 mult=1 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 970 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 1680 1030 0 1 {name=l110 lab=QN}
C {devices/lab_pin.sym} 1680 1000 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 1640 1000 0 0 {name=l112 lab=RSTB}
T {hvt 1.18u: reset, overpowers the keeper} 1760 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2080 1000 0 0 {name=M23 L=0.15 W=2.35 nf=1 mult=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 970 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 2100 1030 0 1 {name=l114 lab=Q}
C {devices/lab_pin.sym} 2100 1000 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 2060 1000 0 0 {name=l116 lab=QN}
T {hvt 2.35u: drives the select route} 2180 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1000 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 970 0 1 {name=l117 lab=Q}
C {devices/lab_pin.sym} 2520 1030 0 1 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 2520 1000 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 2480 1000 0 0 {name=l120 lab=QN}
T {W 0.84u: drives the select route} 2600 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=M25 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l122 lab=QN}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l124 lab=Q}
T {L 0.5u: weak keeper} 500 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1200 0 0 {name=M26 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 1170 0 1 {name=l125 lab=QN}
C {devices/lab_pin.sym} 840 1230 0 1 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 840 1200 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 800 1200 0 0 {name=l128 lab=Q}
T {L 0.5u: weak keeper} 920 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 1200 0 0 {name=M27 L=0.15 W=1.18 nf=1 mult=1 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 1170 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 1260 1230 0 1 {name=l130 lab=S2}
C {devices/lab_pin.sym} 1260 1200 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l132 lab=O2}
T {hvt 1.18u: trips low, ignores the dip} 1340 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1200 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1170 0 1 {name=l133 lab=S2}
C {devices/lab_pin.sym} 1680 1230 0 1 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 1680 1200 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 1640 1200 0 0 {name=l136 lab=O2}
T {Wp = Wn: trips low, ignores the dip} 1760 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1200 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1170 0 1 {name=l137 lab=QBN}
C {devices/lab_pin.sym} 2100 1230 0 1 {name=l138 lab=N2}
C {devices/lab_pin.sym} 2100 1200 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 2060 1200 0 0 {name=l140 lab=S2}
T {set, overpowers the keeper} 2180 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1200 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1170 0 1 {name=l141 lab=N2}
C {devices/lab_pin.sym} 2520 1230 0 1 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 2520 1200 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 2480 1200 0 0 {name=l144 lab=QN}
T {lockout of the other side} 2600 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 1400 0 0 {name=M31 L=0.15 W=1.18 nf=1 mult=1 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l146 lab=QBN}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l148 lab=RSTB}
T {hvt 1.18u: reset, overpowers the keeper} 500 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 820 1400 0 0 {name=M32 L=0.15 W=2.35 nf=1 mult=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 840 1370 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 840 1430 0 1 {name=l150 lab=QB}
C {devices/lab_pin.sym} 840 1400 0 1 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 800 1400 0 0 {name=l152 lab=QBN}
T {hvt 2.35u: drives the select route} 920 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1400 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1370 0 1 {name=l153 lab=QB}
C {devices/lab_pin.sym} 1260 1430 0 1 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 1260 1400 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l156 lab=QBN}
T {W 0.84u: drives the select route} 1340 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1400 0 0 {name=M34 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1370 0 1 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 1680 1430 0 1 {name=l158 lab=QBN}
C {devices/lab_pin.sym} 1680 1400 0 1 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 1640 1400 0 0 {name=l160 lab=QB}
T {L 0.5u: weak keeper} 1760 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1400 0 0 {name=M35 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1370 0 1 {name=l161 lab=QBN}
C {devices/lab_pin.sym} 2100 1430 0 1 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 2100 1400 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 2060 1400 0 0 {name=l164 lab=QB}
T {L 0.5u: weak keeper} 2180 1380 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1700 0 0 {name=Cw1 value=1f}
C {devices/lab_pin.sym} 400 1670 0 1 {name=l165 lab=CLKA}
C {devices/lab_pin.sym} 400 1730 0 1 {name=l166 lab=VSS}
C {devices/capa.sym} 600 1700 0 0 {name=Cw2 value=1f}
C {devices/lab_pin.sym} 600 1670 0 1 {name=l167 lab=CLKL}
C {devices/lab_pin.sym} 600 1730 0 1 {name=l168 lab=VSS}
C {devices/capa.sym} 800 1700 0 0 {name=Cw3 value=1f}
C {devices/lab_pin.sym} 800 1670 0 1 {name=l169 lab=DI}
C {devices/lab_pin.sym} 800 1730 0 1 {name=l170 lab=VSS}
C {devices/capa.sym} 1000 1700 0 0 {name=Cw4 value=1f}
C {devices/lab_pin.sym} 1000 1670 0 1 {name=l171 lab=DBI}
C {devices/lab_pin.sym} 1000 1730 0 1 {name=l172 lab=VSS}
C {devices/capa.sym} 1200 1700 0 0 {name=Cw5 value=1f}
C {devices/lab_pin.sym} 1200 1670 0 1 {name=l173 lab=TAIL}
C {devices/lab_pin.sym} 1200 1730 0 1 {name=l174 lab=VSS}
C {devices/capa.sym} 1400 1700 0 0 {name=Cw6 value=1f}
C {devices/lab_pin.sym} 1400 1670 0 1 {name=l175 lab=X1}
C {devices/lab_pin.sym} 1400 1730 0 1 {name=l176 lab=VSS}
C {devices/capa.sym} 1600 1700 0 0 {name=Cw7 value=1f}
C {devices/lab_pin.sym} 1600 1670 0 1 {name=l177 lab=X2}
C {devices/lab_pin.sym} 1600 1730 0 1 {name=l178 lab=VSS}
C {devices/capa.sym} 1800 1700 0 0 {name=Cw8 value=1f}
C {devices/lab_pin.sym} 1800 1670 0 1 {name=l179 lab=O1}
C {devices/lab_pin.sym} 1800 1730 0 1 {name=l180 lab=VSS}
C {devices/capa.sym} 2000 1700 0 0 {name=Cw9 value=1f}
C {devices/lab_pin.sym} 2000 1670 0 1 {name=l181 lab=O2}
C {devices/lab_pin.sym} 2000 1730 0 1 {name=l182 lab=VSS}
C {devices/capa.sym} 2200 1700 0 0 {name=Cw10 value=1f}
C {devices/lab_pin.sym} 2200 1670 0 1 {name=l183 lab=S1}
C {devices/lab_pin.sym} 2200 1730 0 1 {name=l184 lab=VSS}
C {devices/capa.sym} 2400 1700 0 0 {name=Cw11 value=1f}
C {devices/lab_pin.sym} 2400 1670 0 1 {name=l185 lab=S2}
C {devices/lab_pin.sym} 2400 1730 0 1 {name=l186 lab=VSS}
C {devices/capa.sym} 2600 1700 0 0 {name=Cw12 value=1f}
C {devices/lab_pin.sym} 2600 1670 0 1 {name=l187 lab=QN}
C {devices/lab_pin.sym} 2600 1730 0 1 {name=l188 lab=VSS}
C {devices/capa.sym} 400 1860 0 0 {name=Cw13 value=1f}
C {devices/lab_pin.sym} 400 1830 0 1 {name=l189 lab=QBN}
C {devices/lab_pin.sym} 400 1890 0 1 {name=l190 lab=VSS}
C {devices/capa.sym} 600 1860 0 0 {name=Cw14 value=1f}
C {devices/lab_pin.sym} 600 1830 0 1 {name=l191 lab=N1}
C {devices/lab_pin.sym} 600 1890 0 1 {name=l192 lab=VSS}
C {devices/capa.sym} 800 1860 0 0 {name=Cw15 value=1f}
C {devices/lab_pin.sym} 800 1830 0 1 {name=l193 lab=N2}
C {devices/lab_pin.sym} 800 1890 0 1 {name=l194 lab=VSS}
C {devices/capa.sym} 1000 1860 0 0 {name=Cw16 value=1f}
C {devices/lab_pin.sym} 1000 1830 0 1 {name=l195 lab=RSTB}
C {devices/lab_pin.sym} 1000 1890 0 1 {name=l196 lab=VSS}
C {devices/capa.sym} 1200 1860 0 0 {name=Cw17 value=2f}
C {devices/lab_pin.sym} 1200 1830 0 1 {name=l197 lab=Q}
C {devices/lab_pin.sym} 1200 1890 0 1 {name=l198 lab=VSS}
C {devices/capa.sym} 1400 1860 0 0 {name=Cw18 value=2f}
C {devices/lab_pin.sym} 1400 1830 0 1 {name=l199 lab=QB}
C {devices/lab_pin.sym} 1400 1890 0 1 {name=l200 lab=VSS}
