v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -420 520 -420 {lab=VDD}
N 520 -420 700 -420 {lab=VDD}
N 700 -420 920 -420 {lab=VDD}
N 920 -420 1240 -420 {lab=VDD}
N 1240 -420 1560 -420 {lab=VDD}
N 1560 -420 1880 -420 {lab=VDD}
N 1880 -420 2200 -420 {lab=VDD}
N 2200 -420 2720 -420 {lab=VDD}
N 2720 -420 4000 -420 {lab=VDD}
N -200 480 120 480 {lab=VSS}
N 120 480 320 480 {lab=VSS}
N 320 480 520 480 {lab=VSS}
N 520 480 660 480 {lab=VSS}
N 660 480 2720 480 {lab=VSS}
N 2720 480 3260 480 {lab=VSS}
N 3260 480 4000 480 {lab=VSS}
N 120 280 120 480 {lab=VSS}
N -200 250 -100 250 {lab=ENB}
N -100 250 80 250 {lab=ENB}
N 320 280 320 480 {lab=VSS}
N -200 100 40 100 {lab=IBIAS}
N 40 100 120 100 {lab=IBIAS}
N 120 100 320 100 {lab=IBIAS}
N 320 100 320 220 {lab=IBIAS}
N 120 100 120 220 {lab=IBIAS}
N 400 130 400 100 {lab=IBIAS}
N 400 100 320 100 {lab=IBIAS}
N -200 40 -100 40 {lab=EN}
N -100 40 440 40 {lab=EN}
N 440 40 440 160 {lab=EN}
N 520 280 520 480 {lab=VSS}
N 360 250 400 250 {lab=NG}
N 400 250 440 250 {lab=NG}
N 440 250 480 250 {lab=NG}
N 400 190 400 250 {lab=NG}
N 440 250 440 360 {lab=NG}
N 440 360 560 360 {lab=NG}
N 560 360 660 360 {lab=NG}
N 660 360 740 360 {lab=NG}
N 740 360 920 360 {lab=NG}
N 920 360 1240 360 {lab=NG}
N 1240 360 1560 360 {lab=NG}
N 1560 360 1880 360 {lab=NG}
N 1880 360 2200 360 {lab=NG}
N 660 420 660 480 {lab=VSS}
N 520 -330 520 -420 {lab=VDD}
N 520 -270 520 -240 {lab=PG}
N 520 -240 520 -100 {lab=PG}
N 520 -100 520 220 {lab=PG}
N 480 -300 480 -240 {lab=PG}
N 480 -240 520 -240 {lab=PG}
N 700 -330 700 -420 {lab=VDD}
N 700 -270 700 -240 {lab=PG}
N 700 -240 520 -240 {lab=PG}
N 480 -300 480 -360 {lab=PG}
N 480 -360 880 -360 {lab=PG}
N 880 -360 1200 -360 {lab=PG}
N 1200 -360 1520 -360 {lab=PG}
N 1520 -360 1840 -360 {lab=PG}
N 1840 -360 2160 -360 {lab=PG}
N 920 -330 920 -420 {lab=VDD}
N 880 -300 880 -360 {lab=PG}
N 920 -270 920 -100 {lab=IB1}
N 920 -100 920 70 {lab=IB1}
N 920 130 920 360 {lab=NG}
N 920 -100 960 -100 {lab=IB1}
N 960 -100 1000 -100 {lab=IB1}
N 960 -100 960 -80 {lab=IB1}
N 1240 -330 1240 -420 {lab=VDD}
N 1200 -300 1200 -360 {lab=PG}
N 1240 -270 1240 -100 {lab=IB2}
N 1240 -100 1240 70 {lab=IB2}
N 1240 130 1240 360 {lab=NG}
N 1240 -100 1280 -100 {lab=IB2}
N 1280 -100 1320 -100 {lab=IB2}
N 1280 -100 1280 -80 {lab=IB2}
N 1560 -330 1560 -420 {lab=VDD}
N 1520 -300 1520 -360 {lab=PG}
N 1560 -270 1560 -100 {lab=IB3}
N 1560 -100 1560 70 {lab=IB3}
N 1560 130 1560 360 {lab=NG}
N 1560 -100 1600 -100 {lab=IB3}
N 1600 -100 1640 -100 {lab=IB3}
N 1600 -100 1600 -80 {lab=IB3}
N 1880 -330 1880 -420 {lab=VDD}
N 1840 -300 1840 -360 {lab=PG}
N 1880 -270 1880 -100 {lab=IB4}
N 1880 -100 1880 70 {lab=IB4}
N 1880 130 1880 360 {lab=NG}
N 1880 -100 1920 -100 {lab=IB4}
N 1920 -100 1960 -100 {lab=IB4}
N 1920 -100 1920 -80 {lab=IB4}
N 2200 -330 2200 -420 {lab=VDD}
N 2160 -300 2160 -360 {lab=PG}
N 2200 -270 2200 -100 {lab=IB5}
N 2200 -100 2200 70 {lab=IB5}
N 2200 130 2200 360 {lab=NG}
N 2200 -100 2240 -100 {lab=IB5}
N 2240 -100 2280 -100 {lab=IB5}
N 2240 -100 2240 -80 {lab=IB5}
N 2720 -370 2720 -420 {lab=VDD}
N 2720 300 2720 480 {lab=VSS}
N 2720 -310 2720 -290 {lab=RTOP}
N 2720 -290 2720 -270 {lab=RTOP}
N 2720 -210 2720 -185 {lab=VREFH}
N 2720 -185 2720 -160 {lab=VREFH}
N 2720 -100 2720 -65 {lab=VREF}
N 2720 -65 2720 -30 {lab=VREF}
N 2720 30 2720 65 {lab=VREFL}
N 2720 65 2720 100 {lab=VREFL}
N 2720 160 2720 205 {lab=RBOT}
N 2720 205 2720 240 {lab=RBOT}
N 2720 -185 3100 -185 {lab=VREFH}
N 3100 -185 3260 -185 {lab=VREFH}
N 3260 -185 4100 -185 {lab=VREFH}
N 2720 -65 3100 -65 {lab=VREF}
N 3100 -65 3560 -65 {lab=VREF}
N 3560 -65 3800 -65 {lab=VREF}
N 3800 -65 4100 -65 {lab=VREF}
N 2720 65 3100 65 {lab=VREFL}
N 3100 65 3260 65 {lab=VREFL}
N 3260 65 4100 65 {lab=VREFL}
N 3260 125 3260 480 {lab=VSS}
N 40 100 40 120 {lab=}
N -100 250 -100 230 {lab=}
N -100 40 -100 20 {lab=}
N 660 360 740 360 {lab=NG}
N 740 360 740 340 {lab=}
N 520 -100 600 -100 {lab=PG}
N 600 -100 600 -80 {lab=}
N 2720 -290 2890 -290 {lab=RTOP}
N 2890 -290 3060 -290 {lab=RTOP}
N 3060 -290 3060 -310 {lab=}
N 2720 205 2890 205 {lab=RBOT}
N 2890 205 3060 205 {lab=RBOT}
N 3060 205 3060 225 {lab=}
N 3100 -65 3100 -45 {lab=}
N 3100 -185 3100 -205 {lab=}
N 3100 65 3100 85 {lab=}
C {devices/ipin.sym} -200 100 0 0 {name=p1 lab=IBIAS}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=EN}
C {devices/ipin.sym} -200 250 0 0 {name=p3 lab=ENB}
C {devices/opin.sym} 4100 -65 0 0 {name=p4 lab=VREF}
C {devices/opin.sym} 4100 65 0 0 {name=p5 lab=VREFL}
C {devices/opin.sym} 4100 -185 0 0 {name=p6 lab=VREFH}
C {devices/opin.sym} 1000 -100 0 0 {name=p7 lab=IB1}
C {devices/opin.sym} 1320 -100 0 0 {name=p8 lab=IB2}
C {devices/opin.sym} 1640 -100 0 0 {name=p9 lab=IB3}
C {devices/opin.sym} 1960 -100 0 0 {name=p10 lab=IB4}
C {devices/opin.sym} 2280 -100 0 0 {name=p11 lab=IB5}
C {devices/iopin.sym} -200 -420 0 1 {name=p12 lab=VDD}
C {devices/iopin.sym} -200 480 0 1 {name=p13 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 250 0 0 {name=MC0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 250 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340 250 0 1 {name=M1 L=4 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 250 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 160 0 1 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 160 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=M4 L=4 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 250 0 1 {name=l17 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 390 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 390 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 620 390 0 0 {name=l19 lab=ENB}
C {devices/lab_wire.sym} 560 360 0 0 {name=nNG lab=NG}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=M5 L=2 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l21 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 680 -300 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -300 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 660 -300 0 0 {name=l23 lab=EN}
C {devices/lab_wire.sym} 520 -100 0 0 {name=nPG lab=PG}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 0 {name=M7 L=2 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l25 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MC1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 100 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 880 100 0 0 {name=l27 lab=ENB}
C {devices/capa.sym} 960 -50 0 0 {name=Cw6 value=10f}
C {devices/lab_pin.sym} 960 -20 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 -300 0 0 {name=M8 L=2 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1240 -300 0 1 {name=l29 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1220 100 0 0 {name=MC2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 100 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1200 100 0 0 {name=l31 lab=ENB}
C {devices/capa.sym} 1280 -50 0 0 {name=Cw7 value=10f}
C {devices/lab_pin.sym} 1280 -20 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 -300 0 0 {name=M9 L=2 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1560 -300 0 1 {name=l33 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1540 100 0 0 {name=MC3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 100 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l35 lab=ENB}
C {devices/capa.sym} 1600 -50 0 0 {name=Cw8 value=10f}
C {devices/lab_pin.sym} 1600 -20 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 -300 0 0 {name=M10 L=2 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1880 -300 0 1 {name=l37 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1860 100 0 0 {name=MC4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 100 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1840 100 0 0 {name=l39 lab=ENB}
C {devices/capa.sym} 1920 -50 0 0 {name=Cw9 value=10f}
C {devices/lab_pin.sym} 1920 -20 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 -300 0 0 {name=M13 L=2 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2200 -300 0 1 {name=l41 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2180 100 0 0 {name=MC5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2200 100 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 2160 100 0 0 {name=l43 lab=ENB}
C {devices/capa.sym} 2240 -50 0 0 {name=Cw13 value=10f}
C {devices/lab_pin.sym} 2240 -20 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2700 -340 0 0 {name=M11 L=0.15 W=5.6 nf=1 mult=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -340 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 2680 -340 0 0 {name=l46 lab=ENB}
C {sky130_fd_pr/res_high_po.sym} 2720 -240 0 0 {name=R1 W=0.35 L=72 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 -240 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2720 -130 0 0 {name=R3 W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 -130 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2720 0 0 0 {name=R4 W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 0 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2720 130 0 0 {name=R2 W=0.35 L=72 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 130 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 270 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 270 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 2680 270 0 0 {name=l52 lab=EN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3260 -155 0 0 {name=C3 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3260 -125 0 1 {name=l53 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3560 -95 2 0 {name=C1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3560 -125 0 1 {name=l54 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 -35 0 0 {name=C2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3800 -5 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3260 95 0 0 {name=C4 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/capa.sym} 40 150 0 0 {name=Cw1 value=5f}
C {devices/lab_pin.sym} 40 180 0 1 {name=l56 lab=VSS}
C {devices/capa.sym} -100 200 2 0 {name=Cw3 value=5f}
C {devices/lab_pin.sym} -100 170 0 1 {name=l57 lab=VSS}
C {devices/capa.sym} -100 -10 2 0 {name=Cw2 value=5f}
C {devices/lab_pin.sym} -100 -40 0 1 {name=l58 lab=VSS}
C {devices/capa.sym} 740 310 2 0 {name=Cw4 value=2f}
C {devices/lab_pin.sym} 740 280 0 1 {name=l59 lab=VSS}
C {devices/capa.sym} 600 -50 0 0 {name=Cw5 value=5f}
C {devices/lab_pin.sym} 600 -20 0 1 {name=l60 lab=VSS}
C {devices/capa.sym} 3060 -340 2 0 {name=Cw10 value=1f}
C {devices/lab_pin.sym} 3060 -370 0 1 {name=l61 lab=VSS}
C {devices/capa.sym} 3060 255 0 0 {name=Cw11 value=1f}
C {devices/lab_pin.sym} 3060 285 0 1 {name=l62 lab=VSS}
C {devices/capa.sym} 3100 -15 0 0 {name=Cw12 value=20f}
C {devices/lab_pin.sym} 3100 15 0 1 {name=l63 lab=VSS}
C {devices/capa.sym} 3100 -235 2 0 {name=Cw14 value=10f}
C {devices/lab_pin.sym} 3100 -265 0 1 {name=l64 lab=VSS}
C {devices/capa.sym} 3100 115 0 0 {name=Cw15 value=10f}
C {devices/lab_pin.sym} 3100 145 0 1 {name=l65 lab=VSS}
C {devices/lab_wire.sym} 2890 -290 0 0 {name=nRTOP lab=RTOP}
C {devices/lab_wire.sym} 2890 205 0 0 {name=nRBOT lab=RBOT}
T {clamps the pin while powered down:} -180 290 0 0 0.15 0.15 {}
T {no mirror takes IBIAS then} -180 306 0 0 0.15 0.15 {}
T {L 4u: low DIBL, matching} 312 276 0 1 0.15 0.15 {}
T {closes the diode when enabled} 460 186 0 0 0.15 0.15 {}
T {copy of M1 into PMOS diode} 528 276 0 0 0.15 0.15 {}
T {holds mirror gate at VSS} 668 416 0 0 0.15 0.15 {}
T {lvt: keeps M4 saturated at ss} 528 -274 0 0 0.15 0.15 {}
T {holds mirror gate at VDD} 708 -274 0 0 0.15 0.15 {}
T {copy of M5, 10 uA out} 928 -274 0 0 0.15 0.15 {}
T {returns IB1 to NG,} 928 126 0 0 0.15 0.15 {}
T {held at VSS while powered down} 928 142 0 0 0.15 0.15 {}
T {copy of M5, 10 uA out} 1248 -274 0 0 0.15 0.15 {}
T {returns IB2 to NG,} 1248 126 0 0 0.15 0.15 {}
T {held at VSS while powered down} 1248 142 0 0 0.15 0.15 {}
T {copy of M5, 10 uA out} 1568 -274 0 0 0.15 0.15 {}
T {returns IB3 to NG,} 1568 126 0 0 0.15 0.15 {}
T {held at VSS while powered down} 1568 142 0 0 0.15 0.15 {}
T {copy of M5, 10 uA out} 1888 -274 0 0 0.15 0.15 {}
T {returns IB4 to NG,} 1888 126 0 0 0.15 0.15 {}
T {held at VSS while powered down} 1888 142 0 0 0.15 0.15 {}
T {copy of M5, 10 uA out} 2208 -274 0 0 0.15 0.15 {}
T {returns IB5 to NG,} 2208 126 0 0 0.15 0.15 {}
T {held at VSS while powered down} 2208 142 0 0 0.15 0.15 {}
T {MC0 to MC5, W 1u: 20 mV at IBIAS's 10 uA, off at VGS = 0 when active} 880 200 0 0 0.15 0.15 {}
T {MC1 to MC5 return to NG, not VSS, and are reverse-biased when active.} 880 220 0 0 0.15 0.15 {}
T {Returned to VSS they left the whole converter's operating point unsolved} 880 236 0 0 0.15 0.15 {}
T {hvt 5.6u: Ron below 0.5% of R, low leakage} 2728 -314 0 0 0.15 0.15 {}
T {72 of 150 squares; 12 uA, tau 75 ns} 2830 -246 0 0 0.15 0.15 {}
T {VT: 2% of VDD} 2830 -136 0 0 0.15 0.15 {}
T {matches R3} 2830 -6 0 0 0.15 0.15 {}
T {matches R1} 2830 124 0 0 0.15 0.15 {}
T {W 1u: Ron matches M11} 2728 296 0 0 0.15 0.15 {}
T {0.5 pF: holds VREFH through} 3280 -112 0 0 0.15 0.15 {}
T {comparator H's kick} 3280 -96 0 0 0.15 0.15 {}
T {1 pF: VREF follows VDD/2} 3580 -170 0 0 0.15 0.15 {}
T {1 pF: VREF follows VDD/2} 3820 10 0 0 0.15 0.15 {}
T {0.5 pF: holds VREFL through} 3280 140 0 0 0.15 0.15 {}
T {comparator L's kick} 3280 156 0 0 0.15 0.15 {}
