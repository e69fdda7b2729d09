v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=IBIAS}
C {devices/ipin.sym} -200 -140 0 0 {name=p2 lab=EN}
C {devices/ipin.sym} -200 -180 0 0 {name=p3 lab=ENB}
C {devices/opin.sym} -200 -220 0 0 {name=p4 lab=VREF}
C {devices/opin.sym} -200 -240 0 0 {name=p12 lab=VREFL}
C {devices/opin.sym} -200 -250 0 0 {name=p13 lab=VREFH}
C {devices/opin.sym} -200 -260 0 0 {name=p5 lab=IB1}
C {devices/opin.sym} -200 -300 0 0 {name=p6 lab=IB2}
C {devices/opin.sym} -200 -340 0 0 {name=p7 lab=IB3}
C {devices/opin.sym} -200 -380 0 0 {name=p8 lab=IB4}
C {devices/opin.sym} -200 -400 0 0 {name=p11 lab=IB5}
C {devices/iopin.sym} -200 -420 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -200 -460 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M1 L=4 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l2 lab=NG}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l4 lab=VSS}
T {L 4u: low DIBL, matching} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l5 lab=IBIAS}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l7 lab=NG}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l8 lab=VSS}
T {closes the diode when enabled} 540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l9 lab=NG}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l10 lab=ENB}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l12 lab=VSS}
T {holds mirror gate at VSS} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=M4 L=4 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l13 lab=PG}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l14 lab=NG}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l16 lab=VSS}
T {copy of M1 into PMOS diode} 1140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -100 0 0 {name=M5 L=2 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l17 lab=PG}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l18 lab=PG}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l20 lab=VDD}
T {lvt: keeps M4 saturated at ss} 1440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -100 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -70 0 1 {name=l21 lab=PG}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l22 lab=EN}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1720 -100 0 1 {name=l24 lab=VDD}
T {holds mirror gate at VDD} 1740 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -100 0 0 {name=M7 L=2 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l25 lab=IB1}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l26 lab=PG}
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 2020 -100 0 1 {name=l28 lab=VDD}
T {copy of M5, 10 uA out} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -100 0 0 {name=M8 L=2 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 -70 0 1 {name=l29 lab=IB2}
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l30 lab=PG}
C {devices/lab_pin.sym} 2320 -130 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 2320 -100 0 1 {name=l32 lab=VDD}
T {copy of M5, 10 uA out} 2340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=M9 L=2 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l33 lab=IB3}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l34 lab=PG}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l36 lab=VDD}
T {copy of M5, 10 uA out} 240 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=M10 L=2 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l37 lab=IB4}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l38 lab=PG}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l40 lab=VDD}
T {copy of M5, 10 uA out} 540 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -300 0 0 {name=M13 L=2 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 -270 0 1 {name=l101 lab=IB5}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l102 lab=PG}
C {devices/lab_pin.sym} 2620 -330 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 2620 -300 0 1 {name=l104 lab=VDD}
T {copy of M5, 10 uA out} 2640 -260 0 0 0.2 0.2 {}
C {devices/capa.sym} 2600 -700 0 0 {name=Cw13 value=10f}
C {devices/lab_pin.sym} 2600 -730 0 1 {name=l105 lab=IB5}
C {devices/lab_pin.sym} 2600 -670 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -300 0 0 {name=M11 L=0.15 W=5.6 nf=1 mult=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l41 lab=RTOP}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l42 lab=ENB}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l44 lab=VDD}
T {hvt 5.6u: Ron below 0.5% of R, low leakage} 840 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -300 0 0 {name=R1 W=0.35 L=72 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -330 0 1 {name=l45 lab=RTOP}
C {devices/lab_pin.sym} 1100 -270 0 1 {name=l46 lab=VREFH}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l47 lab=VSS}
T {72 of 150 squares; 12 uA, tau 75 ns} 1140 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -300 0 0 {name=R2 W=0.35 L=72 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -330 0 1 {name=l48 lab=VREFL}
C {devices/lab_pin.sym} 1400 -270 0 1 {name=l49 lab=RBOT}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l50 lab=VSS}
T {matches R1} 1440 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -300 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l51 lab=RBOT}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l52 lab=EN}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l54 lab=VSS}
T {W 1u: Ron matches M11} 1740 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -300 0 0 {name=C1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -330 0 1 {name=l55 lab=VREF}
C {devices/lab_pin.sym} 2000 -270 0 1 {name=l56 lab=VDD}
T {1 pF: VREF follows VDD/2} 2040 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -300 0 0 {name=C2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -330 0 1 {name=l57 lab=VREF}
C {devices/lab_pin.sym} 2300 -270 0 1 {name=l58 lab=VSS}
T {1 pF: VREF follows VDD/2} 2340 -260 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 -500 0 0 {name=Cw1 value=5f}
C {devices/lab_pin.sym} 200 -530 0 1 {name=l59 lab=IBIAS}
C {devices/lab_pin.sym} 200 -470 0 1 {name=l60 lab=VSS}
C {devices/capa.sym} 500 -500 0 0 {name=Cw2 value=5f}
C {devices/lab_pin.sym} 500 -530 0 1 {name=l61 lab=EN}
C {devices/lab_pin.sym} 500 -470 0 1 {name=l62 lab=VSS}
C {devices/capa.sym} 800 -500 0 0 {name=Cw3 value=5f}
C {devices/lab_pin.sym} 800 -530 0 1 {name=l63 lab=ENB}
C {devices/lab_pin.sym} 800 -470 0 1 {name=l64 lab=VSS}
C {devices/capa.sym} 1100 -500 0 0 {name=Cw4 value=2f}
C {devices/lab_pin.sym} 1100 -530 0 1 {name=l65 lab=NG}
C {devices/lab_pin.sym} 1100 -470 0 1 {name=l66 lab=VSS}
C {devices/capa.sym} 1400 -500 0 0 {name=Cw5 value=5f}
C {devices/lab_pin.sym} 1400 -530 0 1 {name=l67 lab=PG}
C {devices/lab_pin.sym} 1400 -470 0 1 {name=l68 lab=VSS}
C {devices/capa.sym} 1700 -500 0 0 {name=Cw6 value=10f}
C {devices/lab_pin.sym} 1700 -530 0 1 {name=l69 lab=IB1}
C {devices/lab_pin.sym} 1700 -470 0 1 {name=l70 lab=VSS}
C {devices/capa.sym} 2000 -500 0 0 {name=Cw7 value=10f}
C {devices/lab_pin.sym} 2000 -530 0 1 {name=l71 lab=IB2}
C {devices/lab_pin.sym} 2000 -470 0 1 {name=l72 lab=VSS}
C {devices/capa.sym} 2300 -500 0 0 {name=Cw8 value=10f}
C {devices/lab_pin.sym} 2300 -530 0 1 {name=l73 lab=IB3}
C {devices/lab_pin.sym} 2300 -470 0 1 {name=l74 lab=VSS}
C {devices/capa.sym} 200 -700 0 0 {name=Cw9 value=10f}
C {devices/lab_pin.sym} 200 -730 0 1 {name=l75 lab=IB4}
C {devices/lab_pin.sym} 200 -670 0 1 {name=l76 lab=VSS}
C {devices/capa.sym} 500 -700 0 0 {name=Cw10 value=1f}
C {devices/lab_pin.sym} 500 -730 0 1 {name=l77 lab=RTOP}
C {devices/lab_pin.sym} 500 -670 0 1 {name=l78 lab=VSS}
C {devices/capa.sym} 800 -700 0 0 {name=Cw11 value=1f}
C {devices/lab_pin.sym} 800 -730 0 1 {name=l79 lab=RBOT}
C {devices/lab_pin.sym} 800 -670 0 1 {name=l80 lab=VSS}
C {devices/capa.sym} 1100 -700 0 0 {name=Cw12 value=20f}
C {devices/lab_pin.sym} 1100 -730 0 1 {name=l81 lab=VREF}
C {devices/lab_pin.sym} 1100 -670 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 -900 0 0 {name=R3 W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -930 0 1 {name=l107 lab=VREFH}
C {devices/lab_pin.sym} 1100 -870 0 1 {name=l108 lab=VREF}
C {devices/lab_pin.sym} 1080 -900 0 0 {name=l109 lab=VSS}
T {VT: 2% of VDD} 1140 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -900 0 0 {name=R4 W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -930 0 1 {name=l110 lab=VREF}
C {devices/lab_pin.sym} 1400 -870 0 1 {name=l111 lab=VREFL}
C {devices/lab_pin.sym} 1380 -900 0 0 {name=l112 lab=VSS}
T {matches R3} 1440 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -900 0 0 {name=C3 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -930 0 1 {name=l113 lab=VREFH}
C {devices/lab_pin.sym} 2000 -870 0 1 {name=l114 lab=VSS}
T {0.5 pF: holds VREFH through comparator H's kick} 2040 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -900 0 0 {name=C4 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -930 0 1 {name=l115 lab=VREFL}
C {devices/lab_pin.sym} 2300 -870 0 1 {name=l116 lab=VSS}
T {0.5 pF: holds VREFL through comparator L's kick} 2340 -860 0 0 0.2 0.2 {}
C {devices/capa.sym} 2600 -900 0 0 {name=Cw14 value=10f}
C {devices/lab_pin.sym} 2600 -930 0 1 {name=l117 lab=VREFH}
C {devices/lab_pin.sym} 2600 -870 0 1 {name=l118 lab=VSS}
C {devices/capa.sym} 2800 -900 0 0 {name=Cw15 value=10f}
C {devices/lab_pin.sym} 2800 -930 0 1 {name=l119 lab=VREFL}
C {devices/lab_pin.sym} 2800 -870 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1200 0 0 {name=MC0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -1230 0 1 {name=l121 lab=IBIAS}
C {devices/lab_pin.sym} 180 -1200 0 0 {name=l122 lab=ENB}
C {devices/lab_pin.sym} 220 -1170 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 220 -1200 0 1 {name=l124 lab=VSS}
T {clamps the pin while powered down: no mirror takes IBIAS then} 240 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1200 0 0 {name=MC1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -1230 0 1 {name=l125 lab=IB1}
C {devices/lab_pin.sym} 580 -1200 0 0 {name=l126 lab=ENB}
C {devices/lab_pin.sym} 620 -1170 0 1 {name=l127 lab=NG}
C {devices/lab_pin.sym} 620 -1200 0 1 {name=l128 lab=VSS}
T {returns IB1 to NG, held at VSS while powered down} 640 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1200 0 0 {name=MC2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1230 0 1 {name=l129 lab=IB2}
C {devices/lab_pin.sym} 980 -1200 0 0 {name=l130 lab=ENB}
C {devices/lab_pin.sym} 1020 -1170 0 1 {name=l131 lab=NG}
C {devices/lab_pin.sym} 1020 -1200 0 1 {name=l132 lab=VSS}
T {returns IB2 to NG, held at VSS while powered down} 1040 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -1200 0 0 {name=MC3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -1230 0 1 {name=l133 lab=IB3}
C {devices/lab_pin.sym} 1380 -1200 0 0 {name=l134 lab=ENB}
C {devices/lab_pin.sym} 1420 -1170 0 1 {name=l135 lab=NG}
C {devices/lab_pin.sym} 1420 -1200 0 1 {name=l136 lab=VSS}
T {returns IB3 to NG, held at VSS while powered down} 1440 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -1200 0 0 {name=MC4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -1230 0 1 {name=l137 lab=IB4}
C {devices/lab_pin.sym} 1780 -1200 0 0 {name=l138 lab=ENB}
C {devices/lab_pin.sym} 1820 -1170 0 1 {name=l139 lab=NG}
C {devices/lab_pin.sym} 1820 -1200 0 1 {name=l140 lab=VSS}
T {returns IB4 to NG, held at VSS while powered down} 1840 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -1200 0 0 {name=MC5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -1230 0 1 {name=l141 lab=IB5}
C {devices/lab_pin.sym} 2180 -1200 0 0 {name=l142 lab=ENB}
C {devices/lab_pin.sym} 2220 -1170 0 1 {name=l143 lab=NG}
C {devices/lab_pin.sym} 2220 -1200 0 1 {name=l144 lab=VSS}
T {returns IB5 to NG, held at VSS while powered down} 2240 -1160 0 0 0.2 0.2 {}
T {W 1u: 20 mV at IBIAS's 10 uA, off at VGS = 0 when active} 200 -1080 0 0 0.2 0.2 {}
T {MC1 to MC5 return to NG, not VSS, and are reverse-biased when active. Returned to VSS they left the whole converter's operating point unsolved} 200 -1040 0 0 0.2 0.2 {}
