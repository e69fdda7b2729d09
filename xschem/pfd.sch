v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -240 -220 -80 -220 {lab=A}
N -240 220 -80 220 {lab=B}
N -240 0 -140 0 {lab=RST}
N -140 -180 -140 0 {lab=RST}
N -140 0 -140 180 {lab=RST}
N -140 -180 -80 -180 {lab=RST}
N -140 180 -80 180 {lab=RST}
N 0 -320 0 -280 {lab=R}
N 0 280 0 320 {lab=R}
N 80 -180 140 -180 {lab=Y1}
N 140 -180 200 -180 {lab=Y1}
N 200 -180 200 -10 {lab=Y1}
N 200 -10 240 -10 {lab=Y1}
N 80 180 140 180 {lab=Y2}
N 140 180 200 180 {lab=Y2}
N 200 10 200 180 {lab=Y2}
N 200 10 240 10 {lab=Y2}
N 360 -10 370 -10 {lab=R0}
N 370 -10 370 0 {lab=R0}
N 370 0 375 0 {lab=R0}
N 375 0 380 0 {lab=R0}
N 460 0 480 0 {lab=RB}
N 480 0 500 0 {lab=RB}
N 580 0 620 0 {lab=R}
N -240 420 720 420 {lab=SWAP}
N 800 420 840 420 {lab=SWAPB}
N 780 -310 780 -300 {lab=SWAPB}
N 780 -220 780 -210 {lab=SWAP}
N 780 -190 780 -180 {lab=SWAP}
N 780 -100 780 -90 {lab=SWAPB}
N 780 90 780 100 {lab=SWAPB}
N 780 180 780 190 {lab=SWAP}
N 780 210 780 220 {lab=SWAP}
N 780 300 780 310 {lab=SWAPB}
N 80 -220 140 -220 {lab=Q1}
N 140 -220 700 -220 {lab=Q1}
N 700 -260 700 -220 {lab=Q1}
N 700 -260 760 -260 {lab=Q1}
N 80 220 140 220 {lab=Q2}
N 140 220 700 220 {lab=Q2}
N 700 140 700 220 {lab=Q2}
N 700 140 760 140 {lab=Q2}
N 740 -140 760 -140 {lab=Q2}
N 740 260 760 260 {lab=Q1}
N 840 -260 880 -260 {lab=U0}
N 880 -260 880 -200 {lab=U0}
N 880 -200 880 -140 {lab=U0}
N 840 -140 880 -140 {lab=U0}
N 880 -200 900 -200 {lab=U0}
N 900 -200 920 -200 {lab=U0}
N 840 140 880 140 {lab=D0}
N 880 140 880 200 {lab=D0}
N 880 200 880 260 {lab=D0}
N 840 260 880 260 {lab=D0}
N 880 200 900 200 {lab=D0}
N 900 200 920 200 {lab=D0}
N 1000 -200 1030 -200 {lab=U1}
N 1030 -200 1060 -200 {lab=U1}
N 1140 -200 1160 -200 {lab=U2}
N 1160 -200 1180 -200 {lab=U2}
N 1260 -200 1340 -200 {lab=UP}
N 1030 -340 1030 -200 {lab=U1}
N 1030 -340 1060 -340 {lab=U1}
N 1140 -340 1160 -340 {lab=U3}
N 1160 -340 1180 -340 {lab=U3}
N 1260 -340 1340 -340 {lab=UPB}
N 1000 200 1030 200 {lab=D1}
N 1030 200 1060 200 {lab=D1}
N 1140 200 1160 200 {lab=D2}
N 1160 200 1180 200 {lab=D2}
N 1260 200 1340 200 {lab=DN}
N 1030 200 1030 340 {lab=D1}
N 1030 340 1060 340 {lab=D1}
N 1140 340 1160 340 {lab=D3}
N 1160 340 1180 340 {lab=D3}
N 1260 340 1340 340 {lab=DNB}
C {detector_flop.sym} 0 -200 0 0 {name=XFLOPA}
C {detector_flop.sym} 0 200 2 1 {name=XFLOPB}
C {devices/lab_pin.sym} -40 -280 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -40 -120 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -40 280 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -40 120 0 1 {name=l4 lab=VSS}
C {devices/ipin.sym} -240 -220 0 0 {name=p5 lab=A}
C {devices/ipin.sym} -240 220 0 0 {name=p6 lab=B}
C {devices/ipin.sym} -240 0 0 0 {name=p7 lab=RST}
C {devices/lab_pin.sym} 0 -320 0 1 {name=l8 lab=R}
C {devices/lab_pin.sym} 0 320 0 1 {name=l9 lab=R}
C {nor2_3_0p42.sym} 300 0 0 0 {name=XRESET}
C {devices/lab_pin.sym} 280 -50 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 280 50 0 1 {name=l11 lab=VSS}
C {devices/lab_wire.sym} 140 -180 0 0 {name=l12 lab=Y1}
C {devices/lab_wire.sym} 140 180 0 0 {name=l13 lab=Y2}
C {inverter_hvt_2p8_1.sym} 420 0 0 0 {name=XRESETB}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 420 40 0 1 {name=l15 lab=VSS}
C {inverter_hvt_4p2_1p5.sym} 540 0 0 0 {name=XRESETD}
C {devices/lab_pin.sym} 540 -40 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 540 40 0 1 {name=l17 lab=VSS}
C {devices/lab_wire.sym} 480 0 0 0 {name=l18 lab=RB}
C {devices/lab_pin.sym} 620 0 0 1 {name=l19 lab=R}
C {devices/lab_wire.sym} 375 0 0 0 {name=l20 lab=R0}
C {inverter_0p84_0p42.sym} 760 420 0 0 {name=XSWAP}
C {devices/lab_pin.sym} 760 380 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 760 460 0 1 {name=l22 lab=VSS}
C {devices/ipin.sym} -240 420 0 0 {name=p23 lab=SWAP}
C {devices/lab_pin.sym} 840 420 0 1 {name=l24 lab=SWAPB}
C {transmission_gate_1_2.sym} 800 -260 0 0 {name=XSWAP1}
C {devices/lab_pin.sym} 780 -310 0 0 {name=l25 lab=SWAPB}
C {devices/lab_pin.sym} 780 -210 0 0 {name=l26 lab=SWAP}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l28 lab=VSS}
C {transmission_gate_1_2.sym} 800 -140 0 0 {name=XSWAP2}
C {devices/lab_pin.sym} 780 -190 0 0 {name=l29 lab=SWAP}
C {devices/lab_pin.sym} 780 -90 0 0 {name=l30 lab=SWAPB}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l32 lab=VSS}
C {transmission_gate_1_2.sym} 800 140 0 0 {name=XSWAP3}
C {devices/lab_pin.sym} 780 90 0 0 {name=l33 lab=SWAPB}
C {devices/lab_pin.sym} 780 190 0 0 {name=l34 lab=SWAP}
C {devices/lab_pin.sym} 820 100 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 820 180 0 1 {name=l36 lab=VSS}
C {transmission_gate_1_2.sym} 800 260 0 0 {name=XSWAP4}
C {devices/lab_pin.sym} 780 210 0 0 {name=l37 lab=SWAP}
C {devices/lab_pin.sym} 780 310 0 0 {name=l38 lab=SWAPB}
C {devices/lab_pin.sym} 820 220 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 820 300 0 1 {name=l40 lab=VSS}
C {devices/lab_wire.sym} 140 -220 0 0 {name=l41 lab=Q1}
C {devices/lab_wire.sym} 140 220 0 0 {name=l42 lab=Q2}
C {devices/lab_pin.sym} 740 -140 0 0 {name=l43 lab=Q2}
C {devices/lab_pin.sym} 740 260 0 0 {name=l44 lab=Q1}
C {devices/lab_wire.sym} 900 -200 0 0 {name=l45 lab=U0}
C {devices/lab_wire.sym} 900 200 0 0 {name=l46 lab=D0}
C {inverter_3_1p5.sym} 960 -200 0 0 {name=XU1}
C {devices/lab_pin.sym} 960 -240 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 960 -160 0 1 {name=l48 lab=VSS}
C {devices/lab_wire.sym} 1030 -200 0 0 {name=l49 lab=U1}
C {transmission_gate_1_2.sym} 1100 -200 0 0 {name=XU2}
C {devices/lab_pin.sym} 1080 -240 0 0 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 1080 -160 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1120 -240 0 1 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 1120 -160 0 1 {name=l53 lab=VSS}
C {devices/lab_wire.sym} 1160 -200 0 0 {name=l54 lab=U2}
C {inverter_hvt_2p8_2.sym} 1220 -200 0 0 {name=XUP}
C {devices/lab_pin.sym} 1220 -240 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1220 -160 0 1 {name=l56 lab=VSS}
C {devices/opin.sym} 1340 -200 0 0 {name=p57 lab=UP}
C {inverter_hvt_2p8_1.sym} 1100 -340 0 0 {name=XU3}
C {devices/lab_pin.sym} 1100 -380 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1100 -300 0 1 {name=l59 lab=VSS}
C {devices/lab_wire.sym} 1160 -340 0 0 {name=l60 lab=U3}
C {inverter_hvt_2p8_2.sym} 1220 -340 0 0 {name=XUPB}
C {devices/lab_pin.sym} 1220 -380 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l62 lab=VSS}
C {devices/opin.sym} 1340 -340 0 0 {name=p63 lab=UPB}
C {inverter_3_1p5.sym} 960 200 0 0 {name=XD1}
C {devices/lab_pin.sym} 960 160 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 960 240 0 1 {name=l65 lab=VSS}
C {devices/lab_wire.sym} 1030 200 0 0 {name=l66 lab=D1}
C {transmission_gate_1_2.sym} 1100 200 0 0 {name=XD2}
C {devices/lab_pin.sym} 1080 160 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1080 240 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 1120 160 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1120 240 0 1 {name=l70 lab=VSS}
C {devices/lab_wire.sym} 1160 200 0 0 {name=l71 lab=D2}
C {inverter_hvt_5p6_0p84.sym} 1220 200 0 0 {name=XDN}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 1220 240 0 1 {name=l73 lab=VSS}
C {devices/opin.sym} 1340 200 0 0 {name=p74 lab=DN}
C {inverter_hvt_2p8_1.sym} 1100 340 0 0 {name=XD3}
C {devices/lab_pin.sym} 1100 300 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1100 380 0 1 {name=l76 lab=VSS}
C {devices/lab_wire.sym} 1160 340 0 0 {name=l77 lab=D3}
C {inverter_hvt_5p6_0p84.sym} 1220 340 0 0 {name=XDNB}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 1220 380 0 1 {name=l79 lab=VSS}
C {devices/opin.sym} 1340 340 0 0 {name=p80 lab=DNB}
C {devices/iopin.sym} -240 -400 0 0 {name=p81 lab=VDD}
C {devices/iopin.sym} -240 520 0 0 {name=p82 lab=VSS}
T {R0 rises once both Y are low} 270 45 0 0 0.2 0.2 {}
T {reset delay, first half} 390 45 0 0 0.2 0.2 {}
T {reset delay, drives both flops} 510 45 0 0 0.2 0.2 {}
T {static, not timed} 730 465 0 0 0.2 0.2 {}
T {same gate for all four} 770 -215 0 0 0.2 0.2 {}
T {restores the swap gate output} 930 -155 0 0 0.2 0.2 {}
T {stands in for one inversion} 1070 -155 0 0 0.2 0.2 {}
T {fast fall: PMOS switch on first} 1190 -155 0 0 0.2 0.2 {}
T {matches the gate beside} 1070 -295 0 0 0.2 0.2 {}
T {fast fall: PMOS switch on first} 1190 -295 0 0 0.2 0.2 {}
T {restores the swap gate output} 930 245 0 0 0.2 0.2 {}
T {stands in for one inversion} 1070 245 0 0 0.2 0.2 {}
T {fast rise: NMOS switch on first} 1190 245 0 0 0.2 0.2 {}
T {matches the gate beside} 1070 385 0 0 0.2 0.2 {}
T {fast rise: NMOS switch on first} 1190 385 0 0 0.2 0.2 {}
