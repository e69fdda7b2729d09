v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -30 -80 -30 {lab=}
N -300 -10 -80 -10 {lab=}
N -300 10 -80 10 {lab=}
N -300 30 -80 30 {lab=}
N 80 -30 320 -30 {lab=UP}
N 80 -10 320 -10 {lab=UPB}
N 80 10 320 10 {lab=DN}
N 80 30 320 30 {lab=DNB}
N -300 180 300 180 {lab=IBP}
N 300 180 300 50 {lab=IBP}
N 300 50 320 50 {lab=IBP}
N 480 -30 650 -30 {lab=V1}
N 650 -30 650 30 {lab=V1}
N 650 -30 700 -30 {lab=V1}
N 700 -30 700 60 {lab=V1}
N 650 90 650 300 {lab=VSS}
N 480 -10 560 -10 {lab=V1F}
N 560 -10 560 220 {lab=V1F}
N 560 220 1900 220 {lab=V1F}
N 920 -40 900 -40 {lab=V1}
N 900 -40 900 60 {lab=V1}
N 700 60 900 60 {lab=V1}
N 920 -60 880 -60 {lab=CMP1}
N 880 -60 880 80 {lab=CMP1}
N -300 80 880 80 {lab=CMP1}
N 920 -20 910 -20 {lab=VREFL}
N 910 -20 910 100 {lab=VREFL}
N 910 100 -300 100 {lab=VREFL}
N 960 -100 960 -300 {lab=VDD}
N 960 20 960 300 {lab=VSS}
N 1220 -40 1200 -40 {lab=V1}
N 1200 -40 1200 60 {lab=V1}
N 900 60 1200 60 {lab=V1}
N 1220 -60 1180 -60 {lab=CMP1}
N 1180 -60 1180 80 {lab=CMP1}
N 880 80 1180 80 {lab=CMP1}
N 1220 -20 1210 -20 {lab=VREF}
N 1210 -20 1210 120 {lab=VREF}
N 1210 120 -300 120 {lab=VREF}
N 1260 -100 1260 -300 {lab=VDD}
N 1260 20 1260 300 {lab=VSS}
N 1520 -40 1500 -40 {lab=V1}
N 1500 -40 1500 60 {lab=V1}
N 1200 60 1500 60 {lab=V1}
N 1520 -60 1480 -60 {lab=CMP1}
N 1480 -60 1480 80 {lab=CMP1}
N 1180 80 1480 80 {lab=CMP1}
N 1520 -20 1510 -20 {lab=VREFH}
N 1510 -20 1510 140 {lab=VREFH}
N 1510 140 -300 140 {lab=VREFH}
N 1560 -100 1560 -300 {lab=VDD}
N 1560 20 1560 300 {lab=VSS}
N 1500 60 1900 60 {lab=V1}
N -40 -70 -40 -300 {lab=VDD}
N -40 70 -40 300 {lab=VSS}
N 360 -70 360 -300 {lab=VDD}
N 360 90 360 300 {lab=VSS}
N -300 -300 -40 -300 {lab=VDD}
N -40 -300 360 -300 {lab=VDD}
N 360 -300 960 -300 {lab=VDD}
N 960 -300 1260 -300 {lab=VDD}
N 1260 -300 1560 -300 {lab=VDD}
N -300 300 -40 300 {lab=VSS}
N -40 300 360 300 {lab=VSS}
N 360 300 650 300 {lab=VSS}
N 650 300 960 300 {lab=VSS}
N 960 300 1260 300 {lab=VSS}
N 1260 300 1560 300 {lab=VSS}
C {pfd.sym} 0 0 0 0 {name=XPFD}
C {charge_pump.sym} 400 10 0 0 {name=XCP}
C {devices/ipin.sym} -300 -30 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -300 -10 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -300 10 0 0 {name=p3 lab=RST1}
C {devices/ipin.sym} -300 30 0 0 {name=p4 lab=SWAP}
C {devices/lab_wire.sym} 200 -30 0 0 {name=lUP lab=UP}
C {devices/lab_wire.sym} 200 -10 0 0 {name=lUPB lab=UPB}
C {devices/lab_wire.sym} 200 10 0 0 {name=lDN lab=DN}
C {devices/lab_wire.sym} 200 30 0 0 {name=lDNB lab=DNB}
C {devices/iopin.sym} -300 180 0 0 {name=p5 lab=IBP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 60 0 0 {name=C1 W=7.75 L=7.75 MF=2 model=cap_mim_m3_1 spiceprefix=X}
T {two units of 7.75 um: 0.25 pF} 670 40 0 0 0.2 0.2 {}
C {devices/iopin.sym} 1900 220 0 1 {name=p6 lab=V1F}
C {devices/ipin.sym} -300 80 0 0 {name=p7 lab=CMP1}
C {devices/ipin.sym} -300 100 0 0 {name=p8 lab=VREFL}
C {devices/ipin.sym} -300 120 0 0 {name=p9 lab=VREF}
C {devices/ipin.sym} -300 140 0 0 {name=p10 lab=VREFH}
C {comparator.sym} 1000 -40 0 0 {name=XCMPL}
C {devices/opin.sym} 1080 -60 0 0 {name=p11 lab=L}
C {devices/opin.sym} 1080 -40 0 0 {name=p12 lab=LB}
C {comparator.sym} 1300 -40 0 0 {name=XCMPM}
C {devices/opin.sym} 1380 -60 0 0 {name=p13 lab=M}
C {devices/opin.sym} 1380 -40 0 0 {name=p14 lab=MB}
C {comparator.sym} 1600 -40 0 0 {name=XCMPH}
C {devices/opin.sym} 1680 -60 0 0 {name=p15 lab=H}
C {devices/opin.sym} 1680 -40 0 0 {name=p16 lab=HB}
C {devices/iopin.sym} 1900 60 0 1 {name=p17 lab=V1}
C {devices/iopin.sym} -300 -300 0 0 {name=p18 lab=VDD}
C {devices/iopin.sym} -300 300 0 0 {name=p19 lab=VSS}
