v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -500 60 -500 {lab=VDD}
N 60 -500 320 -500 {lab=VDD}
N 320 -500 720 -500 {lab=VDD}
N 720 -500 880 -500 {lab=VDD}
N 880 -500 1020 -500 {lab=VDD}
N 1020 -500 1380 -500 {lab=VDD}
N 1380 -500 1520 -500 {lab=VDD}
N 1520 -500 1680 -500 {lab=VDD}
N 1680 -500 2020 -500 {lab=VDD}
N 2020 -500 2300 -500 {lab=VDD}
N 2300 -500 2580 -500 {lab=VDD}
N 2580 -500 2860 -500 {lab=VDD}
N 2860 -500 3040 -500 {lab=VDD}
N -140 100 60 100 {lab=VDD}
N 60 100 320 100 {lab=VDD}
N 320 100 740 100 {lab=VDD}
N 740 100 2020 100 {lab=VDD}
N 2020 100 2300 100 {lab=VDD}
N 2300 100 2580 100 {lab=VDD}
N 2580 100 2860 100 {lab=VDD}
N 2860 100 3040 100 {lab=VDD}
N -140 0 60 0 {lab=VSS}
N 60 0 320 0 {lab=VSS}
N 320 0 1220 0 {lab=VSS}
N 1220 0 2020 0 {lab=VSS}
N 2020 0 2300 0 {lab=VSS}
N 2300 0 2580 0 {lab=VSS}
N 2580 0 2860 0 {lab=VSS}
N 2860 0 3040 0 {lab=VSS}
N -200 600 60 600 {lab=VSS}
N 60 600 320 600 {lab=VSS}
N 320 600 740 600 {lab=VSS}
N 740 600 2020 600 {lab=VSS}
N 2020 600 2300 600 {lab=VSS}
N 2300 600 2580 600 {lab=VSS}
N 2580 600 2860 600 {lab=VSS}
N 2860 600 3040 600 {lab=VSS}
N 60 -460 60 -500 {lab=VDD}
N 60 -60 60 0 {lab=VSS}
N 60 -400 60 -250 {lab=}
N 60 -250 60 -120 {lab=}
N 20 -430 20 -250 {lab=}
N 20 -250 20 -90 {lab=}
N 320 -460 320 -500 {lab=VDD}
N 320 -60 320 0 {lab=VSS}
N 320 -400 320 -180 {lab=}
N 320 -180 320 -120 {lab=}
N 280 -430 280 -90 {lab=}
N -200 -250 20 -250 {lab=D}
N -200 -480 280 -480 {lab=DB}
N 280 -480 280 -430 {lab=DB}
N 60 -250 120 -250 {lab=DI}
N 120 -250 120 -30 {lab=DI}
N 320 -180 420 -180 {lab=DBI}
N 420 -180 700 -180 {lab=DBI}
N 700 -180 980 -180 {lab=DBI}
N 200 -30 200 -50 {lab=}
N 420 -180 420 -160 {lab=}
N 1020 -460 1020 -500 {lab=VDD}
N 1380 -460 1380 -500 {lab=VDD}
N 1020 -400 1020 -380 {lab=O1}
N 1020 -380 1020 -350 {lab=O1}
N 1380 -400 1380 -360 {lab=O2}
N 1380 -360 1380 -350 {lab=O2}
N 1020 -290 1020 -270 {lab=X1}
N 1020 -270 1020 -210 {lab=X1}
N 1380 -290 1380 -270 {lab=X2}
N 1380 -270 1380 -210 {lab=X2}
N 1020 -150 1150 -150 {lab=TAIL}
N 1150 -150 1220 -150 {lab=TAIL}
N 1220 -150 1260 -150 {lab=TAIL}
N 1260 -150 1380 -150 {lab=TAIL}
N 1220 -150 1220 -130 {lab=TAIL}
N 1220 -70 1220 0 {lab=VSS}
N 980 -430 980 -360 {lab=O2}
N 980 -360 980 -320 {lab=O2}
N 1420 -430 1420 -380 {lab=O1}
N 1420 -380 1420 -320 {lab=O1}
N 1020 -380 1140 -380 {lab=O1}
N 1140 -380 1420 -380 {lab=O1}
N 1380 -360 1260 -360 {lab=O2}
N 1260 -360 980 -360 {lab=O2}
N 120 -30 200 -30 {lab=DI}
N 200 -30 830 -30 {lab=DI}
N 830 -30 1460 -30 {lab=DI}
N 1460 -30 1460 -180 {lab=DI}
N 1460 -180 1420 -180 {lab=DI}
N 1260 -150 1260 -170 {lab=}
N 880 -460 880 -500 {lab=VDD}
N 1520 -460 1520 -500 {lab=VDD}
N 880 -400 1020 -400 {lab=O1}
N 1520 -400 1380 -400 {lab=O2}
N 720 -330 720 -500 {lab=VDD}
N 1680 -330 1680 -500 {lab=VDD}
N 720 -270 880 -270 {lab=X1}
N 880 -270 960 -270 {lab=X1}
N 960 -270 1020 -270 {lab=X1}
N 1680 -270 1520 -270 {lab=X2}
N 1520 -270 1440 -270 {lab=X2}
N 1440 -270 1380 -270 {lab=X2}
N 880 -270 880 -290 {lab=}
N 1520 -270 1520 -290 {lab=}
N 2020 -460 2020 -500 {lab=VDD}
N 2020 -60 2020 0 {lab=VSS}
N 2020 -400 2020 -260 {lab=}
N 2020 -260 2020 -120 {lab=}
N 1980 -430 1980 -250 {lab=}
N 1980 -250 1980 -90 {lab=}
N 2300 -460 2300 -500 {lab=VDD}
N 2300 -60 2300 0 {lab=VSS}
N 2300 -400 2300 -345 {lab=QN}
N 2300 -345 2300 -290 {lab=QN}
N 2300 -230 2300 -175 {lab=N1}
N 2300 -175 2300 -120 {lab=N1}
N 2020 -260 2080 -260 {lab=S1}
N 2080 -260 2160 -260 {lab=S1}
N 2160 -260 2260 -260 {lab=S1}
N 2580 -460 2580 -500 {lab=VDD}
N 2580 -60 2580 0 {lab=VSS}
N 2580 -400 2580 -250 {lab=}
N 2580 -250 2580 -120 {lab=}
N 2540 -430 2540 -345 {lab=}
N 2540 -345 2540 -90 {lab=}
N 2300 -345 2360 -345 {lab=QN}
N 2360 -345 2440 -345 {lab=QN}
N 2440 -345 2540 -345 {lab=QN}
N 2860 -460 2860 -500 {lab=VDD}
N 2860 -60 2860 0 {lab=VSS}
N 2860 -400 2860 -250 {lab=}
N 2860 -250 2860 -120 {lab=}
N 2820 -430 2820 -250 {lab=}
N 2820 -250 2820 -90 {lab=}
N 2580 -250 2720 -250 {lab=Q}
N 2720 -250 2820 -250 {lab=Q}
N 2860 -250 2920 -250 {lab=QN}
N 2920 -250 2920 -480 {lab=QN}
N 2920 -480 2500 -480 {lab=QN}
N 2500 -480 2500 -430 {lab=QN}
N 2500 -430 2540 -430 {lab=QN}
N 2820 -90 2820 -40 {lab=Q}
N 2820 -40 3160 -40 {lab=Q}
N 2160 -260 2160 -240 {lab=}
N 2300 -175 2350 -175 {lab=N1}
N 2350 -175 2400 -175 {lab=N1}
N 2400 -175 2400 -155 {lab=}
N 2440 -345 2440 -325 {lab=}
N 2720 -250 2720 -230 {lab=}
N 2020 140 2020 100 {lab=VDD}
N 2020 540 2020 600 {lab=VSS}
N 2020 200 2020 340 {lab=}
N 2020 340 2020 480 {lab=}
N 1980 170 1980 350 {lab=}
N 1980 350 1980 510 {lab=}
N 2300 140 2300 100 {lab=VDD}
N 2300 540 2300 600 {lab=VSS}
N 2300 200 2300 255 {lab=QBN}
N 2300 255 2300 310 {lab=QBN}
N 2300 370 2300 425 {lab=N2}
N 2300 425 2300 480 {lab=N2}
N 2020 340 2080 340 {lab=S2}
N 2080 340 2160 340 {lab=S2}
N 2160 340 2260 340 {lab=S2}
N 2580 140 2580 100 {lab=VDD}
N 2580 540 2580 600 {lab=VSS}
N 2580 200 2580 350 {lab=}
N 2580 350 2580 480 {lab=}
N 2540 170 2540 255 {lab=}
N 2540 255 2540 510 {lab=}
N 2300 255 2360 255 {lab=QBN}
N 2360 255 2440 255 {lab=QBN}
N 2440 255 2540 255 {lab=QBN}
N 2860 140 2860 100 {lab=VDD}
N 2860 540 2860 600 {lab=VSS}
N 2860 200 2860 350 {lab=}
N 2860 350 2860 480 {lab=}
N 2820 170 2820 350 {lab=}
N 2820 350 2820 510 {lab=}
N 2580 350 2720 350 {lab=QB}
N 2720 350 2820 350 {lab=QB}
N 2860 350 2920 350 {lab=QBN}
N 2920 350 2920 120 {lab=QBN}
N 2920 120 2500 120 {lab=QBN}
N 2500 120 2500 170 {lab=QBN}
N 2500 170 2540 170 {lab=QBN}
N 2820 510 2820 560 {lab=QB}
N 2820 560 3160 560 {lab=QB}
N 2160 340 2160 360 {lab=}
N 2300 425 2350 425 {lab=N2}
N 2350 425 2400 425 {lab=N2}
N 2400 425 2400 445 {lab=}
N 2440 255 2440 275 {lab=}
N 2720 350 2720 370 {lab=}
N 1420 -380 1820 -380 {lab=O1}
N 1820 -380 1880 -380 {lab=O1}
N 1880 -380 1880 -250 {lab=O1}
N 1880 -250 1980 -250 {lab=O1}
N 1820 -380 1820 -360 {lab=}
N 1840 350 1900 350 {lab=O2}
N 1900 350 1980 350 {lab=O2}
N 1900 350 1900 330 {lab=}
N 60 140 60 100 {lab=VDD}
N 60 540 60 600 {lab=VSS}
N 60 200 60 350 {lab=}
N 60 350 60 480 {lab=}
N 20 170 20 350 {lab=}
N 20 350 20 510 {lab=}
N 320 140 320 100 {lab=VDD}
N 320 540 320 600 {lab=VSS}
N 320 200 320 350 {lab=}
N 320 350 320 480 {lab=}
N 280 170 280 350 {lab=}
N 280 350 280 510 {lab=}
N 740 140 740 100 {lab=VDD}
N 740 540 740 600 {lab=VSS}
N 740 200 740 350 {lab=}
N 740 350 740 480 {lab=}
N 700 170 700 510 {lab=}
N -200 350 20 350 {lab=CLK}
N 60 350 120 350 {lab=CLKA}
N 120 350 180 350 {lab=CLKA}
N 180 350 280 350 {lab=CLKA}
N 320 350 380 350 {lab=CLKL}
N 380 350 420 350 {lab=CLKL}
N -200 120 680 120 {lab=RST}
N 680 120 680 170 {lab=RST}
N 680 170 700 170 {lab=RST}
N 740 350 860 350 {lab=RSTB}
N 860 350 1000 350 {lab=RSTB}
N 1000 350 1000 120 {lab=RSTB}
N 1000 120 1400 120 {lab=RSTB}
N 1400 120 2240 120 {lab=RSTB}
N 2240 120 2240 170 {lab=RSTB}
N 2240 170 2260 170 {lab=RSTB}
N 180 350 180 370 {lab=}
N 380 350 380 370 {lab=}
N 860 350 860 370 {lab=}
C {devices/ipin.sym} -200 350 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -200 -250 0 0 {name=p2 lab=D}
C {devices/ipin.sym} -200 -480 0 0 {name=p3 lab=DB}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=RST}
C {devices/opin.sym} 3160 -40 0 0 {name=p5 lab=Q}
C {devices/opin.sym} 3160 560 0 0 {name=p6 lab=QB}
C {devices/iopin.sym} -200 -500 0 1 {name=p7 lab=VDD}
C {devices/iopin.sym} -200 600 0 1 {name=p8 lab=VSS}
C {devices/lab_pin.sym} -140 100 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -140 0 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 40 -430 0 0 {name=M1 L=0.15 W=1.18 nf=1 mult=1 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 60 -430 0 1 {name=l11 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 -90 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 -90 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -430 0 0 {name=M3 L=0.15 W=1.18 nf=1 mult=1 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l13 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -90 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l14 lab=VSS}
C {devices/capa.sym} 200 -80 2 0 {name=Cw3 value=1f}
C {devices/lab_pin.sym} 200 -110 0 1 {name=l15 lab=VSS}
C {devices/capa.sym} 420 -130 0 0 {name=Cw4 value=1f}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -430 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l17 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -320 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -320 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -180 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -430 0 1 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -430 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -320 0 1 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -320 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -180 0 1 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -180 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l24 lab=CLK}
C {devices/lab_wire.sym} 1140 -380 0 0 {name=nO1 lab=O1}
C {devices/lab_wire.sym} 1260 -360 0 0 {name=nO2 lab=O2}
C {devices/lab_wire.sym} 1150 -150 0 0 {name=nTAIL lab=TAIL}
C {devices/capa.sym} 1260 -200 2 0 {name=Cw5 value=1f}
C {devices/lab_pin.sym} 1260 -230 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 -430 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -430 0 1 {name=l29 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -430 0 1 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -430 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 840 -430 0 0 {name=l31 lab=CLK}
C {devices/lab_pin.sym} 1560 -430 0 1 {name=l32 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l33 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -240 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -240 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 1 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l35 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -240 0 1 {name=M41 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -240 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 720 -210 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 1680 -210 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l39 lab=CLK}
C {devices/lab_pin.sym} 680 -240 0 0 {name=l40 lab=CLKL}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l41 lab=CLK}
C {devices/lab_pin.sym} 1720 -240 0 1 {name=l42 lab=CLKL}
C {devices/capa.sym} 880 -320 2 0 {name=Cw6 value=1f}
C {devices/lab_pin.sym} 880 -350 0 1 {name=l43 lab=VSS}
C {devices/lab_wire.sym} 960 -270 0 0 {name=nX1 lab=X1}
C {devices/lab_wire.sym} 1440 -270 0 0 {name=nX2 lab=X2}
C {devices/capa.sym} 1520 -320 2 0 {name=Cw7 value=1f}
C {devices/lab_pin.sym} 1520 -350 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 -430 0 0 {name=M18 L=0.15 W=1.18 nf=1 mult=1 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l47 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -90 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -90 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2280 -430 0 0 {name=M22 L=0.15 W=1.18 nf=1 mult=1 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2300 -430 0 1 {name=l49 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -260 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -260 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -90 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -90 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 2260 -90 0 0 {name=l52 lab=QBN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2560 -430 0 0 {name=M23 L=0.15 W=2.35 nf=1 mult=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2580 -430 0 1 {name=l53 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -90 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 -90 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2840 -430 0 0 {name=M25 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 -430 0 1 {name=l55 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2840 -90 0 0 {name=M26 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 -90 0 1 {name=l56 lab=VSS}
C {devices/lab_wire.sym} 2360 -345 0 0 {name=nQN lab=QN}
C {devices/lab_wire.sym} 2080 -260 0 0 {name=nS1 lab=S1}
C {devices/capa.sym} 2160 -210 0 0 {name=Cw10 value=1f}
C {devices/lab_pin.sym} 2160 -180 0 1 {name=l59 lab=VSS}
C {devices/capa.sym} 2400 -125 0 0 {name=Cw14 value=1f}
C {devices/lab_pin.sym} 2400 -95 0 1 {name=l60 lab=VSS}
C {devices/capa.sym} 2440 -295 0 0 {name=Cw12 value=1f}
C {devices/lab_pin.sym} 2440 -265 0 1 {name=l61 lab=VSS}
C {devices/capa.sym} 2720 -200 0 0 {name=Cw17 value=2f}
C {devices/lab_pin.sym} 2720 -170 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 170 0 0 {name=M27 L=0.15 W=1.18 nf=1 mult=1 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l63 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 510 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 510 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2280 170 0 0 {name=M31 L=0.15 W=1.18 nf=1 mult=1 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2300 170 0 1 {name=l65 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2280 340 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 340 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2280 510 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 510 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 2260 510 0 0 {name=l68 lab=QN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2560 170 0 0 {name=M32 L=0.15 W=2.35 nf=1 mult=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2580 170 0 1 {name=l69 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2560 510 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 510 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2840 170 0 0 {name=M34 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 170 0 1 {name=l71 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2840 510 0 0 {name=M35 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 510 0 1 {name=l72 lab=VSS}
C {devices/lab_wire.sym} 2360 255 0 0 {name=nQBN lab=QBN}
C {devices/lab_wire.sym} 2080 340 0 0 {name=nS2 lab=S2}
C {devices/capa.sym} 2160 390 0 0 {name=Cw11 value=1f}
C {devices/lab_pin.sym} 2160 420 0 1 {name=l75 lab=VSS}
C {devices/capa.sym} 2400 475 0 0 {name=Cw15 value=1f}
C {devices/lab_pin.sym} 2400 505 0 1 {name=l76 lab=VSS}
C {devices/capa.sym} 2440 305 0 0 {name=Cw13 value=1f}
C {devices/lab_pin.sym} 2440 335 0 1 {name=l77 lab=VSS}
C {devices/capa.sym} 2720 400 0 0 {name=Cw18 value=2f}
C {devices/lab_pin.sym} 2720 430 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 2260 -430 0 0 {name=l79 lab=RSTB}
C {devices/capa.sym} 1820 -330 0 0 {name=Cw8 value=1f}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 1840 350 0 0 {name=l81 lab=O2}
C {devices/capa.sym} 1900 300 2 0 {name=Cw9 value=1f}
C {devices/lab_pin.sym} 1900 270 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 40 170 0 0 {name=M36 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 170 0 1 {name=l83 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 510 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 510 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 170 0 0 {name=M38 L=0.15 W=1.18 nf=1 mult=1 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l85 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 510 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 510 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 170 0 0 {name=M16 L=0.15 W=1.18 nf=1 mult=1 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 1 {name=l87 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 510 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 510 0 1 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 420 350 0 1 {name=l89 lab=CLKL}
C {devices/capa.sym} 180 400 0 0 {name=Cw1 value=1f}
C {devices/lab_pin.sym} 180 430 0 1 {name=l90 lab=VSS}
C {devices/capa.sym} 380 400 0 0 {name=Cw2 value=1f}
C {devices/lab_pin.sym} 380 430 0 1 {name=l91 lab=VSS}
C {devices/capa.sym} 860 400 0 0 {name=Cw16 value=1f}
C {devices/lab_pin.sym} 860 430 0 1 {name=l92 lab=VSS}
C {devices/lab_wire.sym} 1400 120 0 0 {name=nRSTB lab=RSTB}
C {devices/lab_wire.sym} 830 -30 0 0 {name=nDI lab=DI}
C {devices/lab_wire.sym} 700 -180 0 0 {name=nDBI lab=DBI}
C {devices/lab_wire.sym} 2350 -175 0 0 {name=nN1 lab=N1}
C {devices/lab_wire.sym} 2350 425 0 0 {name=nN2 lab=N2}
C {devices/lab_wire.sym} 120 350 0 0 {name=nCLKA lab=CLKA}
T {hvt 1.18u: taps cross high, low leakage} 68 -404 0 0 0.15 0.15 {}
T {input inverter: small tap load} 68 -64 0 0 0.15 0.15 {}
T {hvt 1.18u: taps cross high, low leakage} 328 -404 0 0 0.15 0.15 {}
T {input inverter: small tap load} 328 -64 0 0 0.15 0.15 {}
T {W 0.84u: fast regeneration} 1028 -404 0 0 0.15 0.15 {}
T {W 0.84u: fast regeneration} 1028 -294 0 0 0.15 0.15 {}
T {W 0.84u: short aperture} 1028 -154 0 0 0.15 0.15 {}
T {W 0.84u: fast regeneration} 1372 -404 0 1 0.15 0.15 {}
T {W 0.84u: fast regeneration} 1372 -294 0 1 0.15 0.15 {}
T {W 0.84u: short aperture} 1372 -154 0 1 0.15 0.15 {}
T {W 2u: fast start of evaluation} 1228 -74 0 0 0.15 0.15 {}
T {precharge, minimum size} 740 -370 0 0 0.15 0.15 {}
T {precharge, minimum size} 1540 -370 0 0 0.15 0.15 {}
T {precharge, minimum size} 670 -330 0 1 0.15 0.15 {}
T {grounds the latch after the window} 728 -214 0 0 0.15 0.15 {}
T {precharge, minimum size} 1730 -330 0 0 0.15 0.15 {}
T {grounds the latch after the window} 1672 -214 0 1 0.15 0.15 {}
T {matched halves, mirrored about the tail} 1070 -560 0 0 0.2 0.2 {}
T {hvt 1.18u: trips low, ignores the dip} 2028 -404 0 0 0.15 0.15 {}
T {trips low, ignores the dip} 2028 -64 0 0 0.15 0.15 {}
T {hvt 1.18u: reset, overpowers the keeper} 2308 -404 0 0 0.15 0.15 {}
T {set, overpowers the keeper} 2308 -234 0 0 0.15 0.15 {}
T {lockout of the other side} 2308 -64 0 0 0.15 0.15 {}
T {hvt 2.35u: drives the select route} 2588 -404 0 0 0.15 0.15 {}
T {W 0.84u: drives the select route} 2588 -64 0 0 0.15 0.15 {}
T {L 0.5u: weak keeper} 2868 -404 0 0 0.15 0.15 {}
T {L 0.5u: weak keeper} 2868 -64 0 0 0.15 0.15 {}
T {hvt 1.18u: trips low, ignores the dip} 2028 196 0 0 0.15 0.15 {}
T {trips low, ignores the dip} 2028 536 0 0 0.15 0.15 {}
T {hvt 1.18u: reset, overpowers the keeper} 2308 196 0 0 0.15 0.15 {}
T {set, overpowers the keeper} 2308 366 0 0 0.15 0.15 {}
T {lockout of the other side} 2308 536 0 0 0.15 0.15 {}
T {hvt 2.35u: drives the select route} 2588 196 0 0 0.15 0.15 {}
T {W 0.84u: drives the select route} 2588 536 0 0 0.15 0.15 {}
T {L 0.5u: weak keeper} 2868 196 0 0 0.15 0.15 {}
T {L 0.5u: weak keeper} 2868 536 0 0 0.15 0.15 {}
T {SR latch: the halves are copies, one row each} 2000 -560 0 0 0.2 0.2 {}
T {late clock: ends the input window} 68 196 0 0 0.15 0.15 {}
T {late clock: ends the input window} 68 536 0 0 0.15 0.15 {}
T {hvt 1.18u: late clock, ends the input window} 328 196 0 0 0.15 0.15 {}
T {late clock: ends the input window} 328 536 0 0 0.15 0.15 {}
T {hvt 1.18u: reset inverter, RST high while powered down} 748 196 0 0 0.15 0.15 {}
T {reset inverter, both latches} 748 536 0 0 0.15 0.15 {}
