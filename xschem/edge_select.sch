v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1000 -2700 -900 -2700 {lab=VDD}
N -1000 -2640 -900 -2640 {lab=VSS}
N -900 -600 -900 -520 {lab=SELP2}
N -900 -520 -900 -440 {lab=SELP2}
N -1000 -520 -900 -520 {lab=SELP2}
N -860 -570 -860 -520 {lab=SELP2B}
N -860 -520 -860 -470 {lab=SELP2B}
N -860 -520 -760 -520 {lab=SELP2B}
N -760 -520 -640 -520 {lab=SELP2B}
N -640 -520 -640 -400 {lab=SELP2B}
N -640 -400 -640 60 {lab=SELP2B}
N -640 60 -640 300 {lab=SELP2B}
N -640 300 -640 540 {lab=SELP2B}
N -640 540 -640 780 {lab=SELP2B}
N -640 780 -640 1020 {lab=SELP2B}
N -640 1020 -640 1260 {lab=SELP2B}
N -640 1260 -640 1500 {lab=SELP2B}
N -640 1500 -640 1740 {lab=SELP2B}
N -640 1740 -640 2220 {lab=SELP2B}
N -640 2220 -640 2460 {lab=SELP2B}
N -640 2460 -640 2700 {lab=SELP2B}
N -640 2700 -640 2940 {lab=SELP2B}
N -640 2940 -640 3180 {lab=SELP2B}
N -640 3180 -640 3420 {lab=SELP2B}
N -640 3420 -640 3660 {lab=SELP2B}
N -640 3660 -640 3900 {lab=SELP2B}
N -760 -520 -760 -500 {lab=}
N -560 -60 -120 -60 {lab=T8}
N -560 -40 -120 -40 {lab=QB1}
N -640 60 -120 60 {lab=SELP2B}
N 120 -60 440 -60 {lab=X}
N 120 -20 160 -20 {lab=EN0}
N 120 40 200 40 {lab=L0}
N -560 180 -120 180 {lab=T9}
N -560 200 -120 200 {lab=Q1}
N -560 220 -120 220 {lab=QB2}
N -640 300 -120 300 {lab=SELP2B}
N 120 180 440 180 {lab=X}
N 120 220 160 220 {lab=EN1}
N 120 280 200 280 {lab=L1}
N -560 420 -120 420 {lab=T10}
N -560 440 -120 440 {lab=Q2}
N -560 460 -120 460 {lab=QB3}
N -640 540 -120 540 {lab=SELP2B}
N 120 420 440 420 {lab=X}
N 120 460 160 460 {lab=EN2}
N 120 520 200 520 {lab=L2}
N -560 660 -120 660 {lab=T11}
N -560 680 -120 680 {lab=Q3}
N -560 700 -120 700 {lab=QB4}
N -640 780 -120 780 {lab=SELP2B}
N 120 660 440 660 {lab=X}
N 120 700 160 700 {lab=EN3}
N 120 760 180 760 {lab=L3}
N 180 760 250 760 {lab=L3}
N -560 900 -120 900 {lab=T12}
N -560 920 -120 920 {lab=Q4}
N -560 940 -120 940 {lab=QB5}
N -640 1020 -120 1020 {lab=SELP2B}
N 120 900 440 900 {lab=X}
N 120 940 160 940 {lab=EN4}
N 120 1000 180 1000 {lab=L4}
N 180 1000 250 1000 {lab=L4}
N -560 1140 -120 1140 {lab=T13}
N -560 1160 -120 1160 {lab=Q5}
N -560 1180 -120 1180 {lab=QB6}
N -640 1260 -120 1260 {lab=SELP2B}
N 120 1140 440 1140 {lab=X}
N 120 1180 160 1180 {lab=EN5}
N 120 1240 180 1240 {lab=L5}
N 180 1240 250 1240 {lab=L5}
N -560 1380 -120 1380 {lab=T14}
N -560 1400 -120 1400 {lab=Q6}
N -560 1420 -120 1420 {lab=QB7}
N -640 1500 -120 1500 {lab=SELP2B}
N 120 1380 440 1380 {lab=X}
N 120 1420 160 1420 {lab=EN6}
N 120 1480 180 1480 {lab=L6}
N 180 1480 250 1480 {lab=L6}
N -560 1620 -120 1620 {lab=T15}
N -560 1640 -120 1640 {lab=Q7}
N -560 1660 -120 1660 {lab=QB8}
N -640 1740 -120 1740 {lab=SELP2B}
N 120 1620 440 1620 {lab=X}
N 120 1660 160 1660 {lab=EN7}
N 120 1720 180 1720 {lab=L7}
N 180 1720 250 1720 {lab=L7}
N -560 1860 -120 1860 {lab=T16}
N -560 1880 -120 1880 {lab=Q8}
N -560 1900 -120 1900 {lab=QB9}
N -120 1980 -200 1980 {lab=SELP2}
N 120 1860 440 1860 {lab=X}
N 120 1900 160 1900 {lab=EN8}
N 120 1960 180 1960 {lab=L8}
N 180 1960 250 1960 {lab=L8}
N -560 2100 -120 2100 {lab=T17}
N -560 2120 -120 2120 {lab=Q9}
N -560 2140 -120 2140 {lab=QB10}
N -640 2220 -120 2220 {lab=SELP2B}
N 120 2100 440 2100 {lab=X}
N 120 2140 160 2140 {lab=EN9}
N 120 2200 180 2200 {lab=L9}
N 180 2200 250 2200 {lab=L9}
N -560 2340 -120 2340 {lab=T18}
N -560 2360 -120 2360 {lab=Q10}
N -560 2380 -120 2380 {lab=QB11}
N -640 2460 -120 2460 {lab=SELP2B}
N 120 2340 440 2340 {lab=X}
N 120 2380 160 2380 {lab=EN10}
N 120 2440 180 2440 {lab=L10}
N 180 2440 250 2440 {lab=L10}
N -560 2580 -120 2580 {lab=T19}
N -560 2600 -120 2600 {lab=Q11}
N -560 2620 -120 2620 {lab=QB12}
N -640 2700 -120 2700 {lab=SELP2B}
N 120 2580 440 2580 {lab=X}
N 120 2620 160 2620 {lab=EN11}
N 120 2680 180 2680 {lab=L11}
N 180 2680 250 2680 {lab=L11}
N -560 2820 -120 2820 {lab=T20}
N -560 2840 -120 2840 {lab=Q12}
N -560 2860 -120 2860 {lab=QB13}
N -640 2940 -120 2940 {lab=SELP2B}
N 120 2820 440 2820 {lab=X}
N 120 2860 160 2860 {lab=EN12}
N 120 2920 180 2920 {lab=L12}
N 180 2920 250 2920 {lab=L12}
N -560 3060 -120 3060 {lab=T21}
N -560 3080 -120 3080 {lab=Q13}
N -560 3100 -120 3100 {lab=QB14}
N -640 3180 -120 3180 {lab=SELP2B}
N 120 3060 440 3060 {lab=X}
N 120 3100 160 3100 {lab=EN13}
N 120 3160 180 3160 {lab=L13}
N 180 3160 250 3160 {lab=L13}
N -560 3300 -120 3300 {lab=T22}
N -560 3320 -120 3320 {lab=Q14}
N -560 3340 -120 3340 {lab=QB15}
N -640 3420 -120 3420 {lab=SELP2B}
N 120 3300 440 3300 {lab=X}
N 120 3340 160 3340 {lab=EN14}
N 120 3400 180 3400 {lab=L14}
N 180 3400 250 3400 {lab=L14}
N -560 3540 -120 3540 {lab=T23}
N -560 3560 -120 3560 {lab=Q15}
N -560 3580 -120 3580 {lab=QB16}
N -640 3660 -120 3660 {lab=SELP2B}
N 120 3540 440 3540 {lab=X}
N 120 3580 160 3580 {lab=EN15}
N 120 3640 180 3640 {lab=L15}
N 180 3640 250 3640 {lab=L15}
N -560 3780 -120 3780 {lab=T24}
N -560 3800 -120 3800 {lab=Q16}
N -640 3900 -120 3900 {lab=SELP2B}
N 120 3780 440 3780 {lab=X}
N 120 3820 160 3820 {lab=EN16}
N 120 3880 180 3880 {lab=L16}
N 180 3880 250 3880 {lab=L16}
N 440 -60 440 180 {lab=X}
N 440 180 440 420 {lab=X}
N 440 420 440 660 {lab=X}
N 440 660 440 900 {lab=X}
N 440 900 440 1140 {lab=X}
N 440 1140 440 1380 {lab=X}
N 440 1380 440 1620 {lab=X}
N 440 1620 440 1860 {lab=X}
N 440 1860 440 2100 {lab=X}
N 440 2100 440 2340 {lab=X}
N 440 2340 440 2580 {lab=X}
N 440 2580 440 2820 {lab=X}
N 440 2820 440 3060 {lab=X}
N 440 3060 440 3300 {lab=X}
N 440 3300 440 3540 {lab=X}
N 440 3540 440 3780 {lab=X}
N 440 3780 440 3950 {lab=X}
N 440 3950 440 4000 {lab=X}
N -560 -2440 0 -2440 {lab=SEL10}
N -40 -2360 0 -2360 {lab=L2}
N 200 -2400 300 -2400 {lab=Z}
N -560 -2200 0 -2200 {lab=SEL9}
N -40 -2120 0 -2120 {lab=L1}
N 200 -2160 300 -2160 {lab=Z}
N -560 -1960 0 -1960 {lab=SEL8}
N -40 -1880 0 -1880 {lab=L0}
N 200 -1920 300 -1920 {lab=Z}
N -560 -1720 0 -1720 {lab=SEL7}
N 200 -1680 300 -1680 {lab=Z}
N 300 -2400 300 -2160 {lab=Z}
N 300 -2160 300 -1920 {lab=Z}
N 300 -1920 300 -1680 {lab=Z}
N 300 -1680 300 -1420 {lab=Z}
N 300 -1420 300 -1150 {lab=Z}
N 300 -1150 470 -1150 {lab=Z}
N 470 -1150 470 -1090 {lab=Z}
N -220 -1460 -220 -1400 {lab=T7}
N -220 -1400 -220 -1340 {lab=T7}
N -560 -1400 -220 -1400 {lab=T7}
N -180 -1430 -180 -1400 {lab=LT7}
N -180 -1400 -180 -1370 {lab=LT7}
N -180 -1400 -100 -1400 {lab=LT7}
N -100 -1400 -100 -1470 {lab=LT7}
N -100 -1470 -100 -1540 {lab=LT7}
N -100 -1540 -100 -1640 {lab=LT7}
N -100 -1640 0 -1640 {lab=LT7}
N -100 -1400 10 -1400 {lab=LT7}
N 10 -1400 10 -1300 {lab=LT7}
N -100 -1540 -20 -1540 {lab=LT7}
N -20 -1540 -20 -1520 {lab=}
N -220 -1060 -220 -1000 {lab=FBI}
N -220 -1000 -220 -940 {lab=FBI}
N -560 -1000 -220 -1000 {lab=FBI}
N -180 -1030 -180 -1000 {lab=LF}
N -180 -1000 -180 -970 {lab=LF}
N -180 -1000 -40 -1000 {lab=LF}
N -40 -1000 60 -1000 {lab=LF}
N 60 -1000 160 -1000 {lab=LF}
N 160 -1000 290 -1000 {lab=LF}
N 290 -1000 420 -1000 {lab=LF}
N -40 -1000 -40 -860 {lab=LF}
N 160 -1000 160 -900 {lab=LF}
N 420 -1030 420 -1000 {lab=LF}
N 420 -1000 420 -970 {lab=LF}
N 420 -1090 470 -1090 {lab=Z}
N 470 -1090 520 -1090 {lab=Z}
N 520 -1090 520 -1000 {lab=Z}
N 520 -1000 520 -910 {lab=Z}
N 520 -910 420 -910 {lab=Z}
N 60 -1000 60 -1020 {lab=}
N 520 -1000 560 -1000 {lab=Z}
N 560 -1000 700 -1000 {lab=Z}
N 780 -1170 780 -1000 {lab=Z}
N 700 -1000 780 -1000 {lab=Z}
N 780 -1000 980 -1000 {lab=Z}
N 980 -1100 980 -1000 {lab=Z}
N 980 -1000 980 -900 {lab=Z}
N 1020 -1070 1020 -1000 {lab=RIN}
N 1020 -1000 1020 -930 {lab=RIN}
N 1020 -1000 1120 -1000 {lab=RIN}
N 1120 -1000 1120 -1300 {lab=RIN}
N 1120 -1300 820 -1300 {lab=RIN}
N 820 -1300 820 -1200 {lab=RIN}
N 1020 -1000 1120 -1000 {lab=RIN}
N 1120 -1000 1500 -1000 {lab=RIN}
N 1500 -1000 1900 -1000 {lab=RIN}
N 560 -1000 560 -980 {lab=}
N 1500 -1000 1500 -980 {lab=}
N 440 4000 600 4000 {lab=X}
N 600 4000 700 4000 {lab=X}
N 780 3830 780 4000 {lab=X}
N 700 4000 780 4000 {lab=X}
N 780 4000 980 4000 {lab=X}
N 980 3900 980 4000 {lab=X}
N 980 4000 980 4100 {lab=X}
N 1020 3930 1020 4000 {lab=A}
N 1020 4000 1020 4070 {lab=A}
N 1020 4000 1120 4000 {lab=A}
N 1120 4000 1120 3700 {lab=A}
N 1120 3700 820 3700 {lab=A}
N 820 3700 820 3800 {lab=A}
N 1020 4130 1020 4170 {lab=}
N 1020 4170 1020 4230 {lab=}
N 1260 3930 1260 4000 {lab=A}
N 1020 4000 1120 4000 {lab=A}
N 1120 4000 1260 4000 {lab=A}
N 1260 4000 1500 4000 {lab=A}
N 1500 4000 1780 4000 {lab=A}
N 1780 4000 1900 4000 {lab=A}
N 1500 4260 1500 4380 {lab=A}
N 1500 4000 1500 4260 {lab=A}
N 1540 4290 1540 4320 {lab=AK1}
N 1540 4320 1540 4350 {lab=AK1}
N 1540 4320 1580 4320 {lab=AK1}
N 1580 4320 1620 4320 {lab=AK1}
N 1620 4320 1620 4340 {lab=}
N 600 4000 600 4020 {lab=}
N 1780 4000 1780 4020 {lab=}
N 1020 4170 1100 4170 {lab=XAM}
N 1100 4170 1100 4190 {lab=}
N -220 4740 -220 4800 {lab=RO}
N -220 4800 -220 4860 {lab=RO}
N -560 4800 -220 4800 {lab=RO}
N -180 4770 -180 4800 {lab=LB}
N -180 4800 -180 4830 {lab=LB}
N -180 4800 60 4800 {lab=LB}
N 60 4800 160 4800 {lab=LB}
N 160 4800 290 4800 {lab=LB}
N 290 4800 420 4800 {lab=LB}
N 160 4800 160 4900 {lab=LB}
N 420 4770 420 4800 {lab=LB}
N 420 4800 420 4830 {lab=LB}
N 420 4710 520 4710 {lab=Y}
N 520 4710 520 4800 {lab=Y}
N 520 4800 520 4890 {lab=Y}
N 520 4890 420 4890 {lab=Y}
N 60 4800 60 4780 {lab=}
N 520 4800 620 4800 {lab=Y}
N 620 4800 700 4800 {lab=Y}
N 620 4670 620 4800 {lab=Y}
N 620 4930 620 4800 {lab=Y}
N 780 4630 780 4800 {lab=Y}
N 700 4800 780 4800 {lab=Y}
N 780 4800 880 4800 {lab=Y}
N 880 4800 980 4800 {lab=Y}
N 980 4700 980 4800 {lab=Y}
N 980 4800 980 4900 {lab=Y}
N 1020 4730 1020 4800 {lab=B}
N 1020 4800 1020 4870 {lab=B}
N 1020 4800 1120 4800 {lab=B}
N 1120 4800 1120 4500 {lab=B}
N 1120 4500 820 4500 {lab=B}
N 820 4500 820 4600 {lab=B}
N 1020 4930 1020 4970 {lab=}
N 1020 4970 1020 5030 {lab=}
N 1260 4730 1260 4800 {lab=B}
N 1020 4800 1120 4800 {lab=B}
N 1120 4800 1260 4800 {lab=B}
N 1260 4800 1500 4800 {lab=B}
N 1500 4800 1780 4800 {lab=B}
N 1780 4800 1900 4800 {lab=B}
N 700 4800 700 4820 {lab=}
N 1780 4800 1780 4820 {lab=}
N 1020 4970 1100 4970 {lab=YBM}
N 1100 4970 1100 4990 {lab=}
N 1500 5060 1500 5180 {lab=B}
N 1500 4800 1500 5060 {lab=B}
N 1540 5090 1540 5120 {lab=BK1}
N 1540 5120 1540 5150 {lab=BK1}
N 1720 5060 1720 5120 {lab=BK1}
N 1720 5120 1720 5180 {lab=BK1}
N 1540 5120 1620 5120 {lab=BK1}
N 1620 5120 1670 5120 {lab=BK1}
N 1670 5120 1720 5120 {lab=BK1}
N 1760 5090 1760 5120 {lab=BK2}
N 1760 5120 1760 5150 {lab=BK2}
N 2080 5090 2080 5130 {lab=LATEB}
N 2080 5130 2260 5130 {lab=LATEB}
N 2260 5130 2320 5130 {lab=LATEB}
N 2320 5130 2320 5090 {lab=LATEB}
N 2260 5170 2260 5130 {lab=LATEB}
N 2260 5230 2260 5260 {lab=KNM}
N 2260 5260 2260 5290 {lab=KNM}
N 1760 5120 1880 5120 {lab=BK2}
N 1880 5120 1980 5120 {lab=BK2}
N 1980 5120 1980 5200 {lab=BK2}
N 1980 5200 2100 5200 {lab=BK2}
N 2100 5200 2220 5200 {lab=BK2}
N 1980 5120 1980 5060 {lab=BK2}
N 1980 5060 2040 5060 {lab=BK2}
N 2320 5130 2420 5130 {lab=LATEB}
N 2420 5130 2500 5130 {lab=LATEB}
N 1620 5120 1620 5140 {lab=}
N 1880 5120 1880 5140 {lab=}
N 2420 5130 2420 5150 {lab=}
N 2260 5260 2300 5260 {lab=KNM}
N 2300 5260 2340 5260 {lab=KNM}
N 2340 5260 2340 5280 {lab=}
C {devices/ipin.sym} -560 -1400 0 0 {name=p1 lab=T7}
C {devices/ipin.sym} -560 -60 0 0 {name=p2 lab=T8}
C {devices/ipin.sym} -560 180 0 0 {name=p3 lab=T9}
C {devices/ipin.sym} -560 420 0 0 {name=p4 lab=T10}
C {devices/ipin.sym} -560 660 0 0 {name=p5 lab=T11}
C {devices/ipin.sym} -560 900 0 0 {name=p6 lab=T12}
C {devices/ipin.sym} -560 1140 0 0 {name=p7 lab=T13}
C {devices/ipin.sym} -560 1380 0 0 {name=p8 lab=T14}
C {devices/ipin.sym} -560 1620 0 0 {name=p9 lab=T15}
C {devices/ipin.sym} -560 1860 0 0 {name=p10 lab=T16}
C {devices/ipin.sym} -560 2100 0 0 {name=p11 lab=T17}
C {devices/ipin.sym} -560 2340 0 0 {name=p12 lab=T18}
C {devices/ipin.sym} -560 2580 0 0 {name=p13 lab=T19}
C {devices/ipin.sym} -560 2820 0 0 {name=p14 lab=T20}
C {devices/ipin.sym} -560 3060 0 0 {name=p15 lab=T21}
C {devices/ipin.sym} -560 3300 0 0 {name=p16 lab=T22}
C {devices/ipin.sym} -560 3540 0 0 {name=p17 lab=T23}
C {devices/ipin.sym} -560 3780 0 0 {name=p18 lab=T24}
C {devices/ipin.sym} -560 200 0 0 {name=p19 lab=Q1}
C {devices/ipin.sym} -560 440 0 0 {name=p20 lab=Q2}
C {devices/ipin.sym} -560 680 0 0 {name=p21 lab=Q3}
C {devices/ipin.sym} -560 920 0 0 {name=p22 lab=Q4}
C {devices/ipin.sym} -560 1160 0 0 {name=p23 lab=Q5}
C {devices/ipin.sym} -560 1400 0 0 {name=p24 lab=Q6}
C {devices/ipin.sym} -560 1640 0 0 {name=p25 lab=Q7}
C {devices/ipin.sym} -560 1880 0 0 {name=p26 lab=Q8}
C {devices/ipin.sym} -560 2120 0 0 {name=p27 lab=Q9}
C {devices/ipin.sym} -560 2360 0 0 {name=p28 lab=Q10}
C {devices/ipin.sym} -560 2600 0 0 {name=p29 lab=Q11}
C {devices/ipin.sym} -560 2840 0 0 {name=p30 lab=Q12}
C {devices/ipin.sym} -560 3080 0 0 {name=p31 lab=Q13}
C {devices/ipin.sym} -560 3320 0 0 {name=p32 lab=Q14}
C {devices/ipin.sym} -560 3560 0 0 {name=p33 lab=Q15}
C {devices/ipin.sym} -560 3800 0 0 {name=p34 lab=Q16}
C {devices/ipin.sym} -560 -40 0 0 {name=p35 lab=QB1}
C {devices/ipin.sym} -560 220 0 0 {name=p36 lab=QB2}
C {devices/ipin.sym} -560 460 0 0 {name=p37 lab=QB3}
C {devices/ipin.sym} -560 700 0 0 {name=p38 lab=QB4}
C {devices/ipin.sym} -560 940 0 0 {name=p39 lab=QB5}
C {devices/ipin.sym} -560 1180 0 0 {name=p40 lab=QB6}
C {devices/ipin.sym} -560 1420 0 0 {name=p41 lab=QB7}
C {devices/ipin.sym} -560 1660 0 0 {name=p42 lab=QB8}
C {devices/ipin.sym} -560 1900 0 0 {name=p43 lab=QB9}
C {devices/ipin.sym} -560 2140 0 0 {name=p44 lab=QB10}
C {devices/ipin.sym} -560 2380 0 0 {name=p45 lab=QB11}
C {devices/ipin.sym} -560 2620 0 0 {name=p46 lab=QB12}
C {devices/ipin.sym} -560 2860 0 0 {name=p47 lab=QB13}
C {devices/ipin.sym} -560 3100 0 0 {name=p48 lab=QB14}
C {devices/ipin.sym} -560 3340 0 0 {name=p49 lab=QB15}
C {devices/ipin.sym} -560 3580 0 0 {name=p50 lab=QB16}
C {devices/ipin.sym} -560 -1000 0 0 {name=p51 lab=FBI}
C {devices/ipin.sym} -1000 -520 0 0 {name=p52 lab=SELP2}
C {devices/ipin.sym} -560 -1720 0 0 {name=p53 lab=SEL7}
C {devices/ipin.sym} -560 -1960 0 0 {name=p54 lab=SEL8}
C {devices/ipin.sym} -560 -2200 0 0 {name=p55 lab=SEL9}
C {devices/ipin.sym} -560 -2440 0 0 {name=p56 lab=SEL10}
C {devices/ipin.sym} -560 4800 0 0 {name=p57 lab=RO}
C {devices/opin.sym} 1900 -1000 0 0 {name=p58 lab=RIN}
C {devices/opin.sym} 1900 4000 0 0 {name=p59 lab=A}
C {devices/opin.sym} 1900 4800 0 0 {name=p60 lab=B}
C {devices/iopin.sym} -1000 -2700 0 1 {name=p61 lab=VDD}
C {devices/iopin.sym} -1000 -2640 0 1 {name=p62 lab=VSS}
C {devices/lab_pin.sym} -900 -2700 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} -900 -2640 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -880 -600 0 0 {name=MM1 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -860 -600 0 1 {name=l65 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -880 -440 0 0 {name=MM2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -860 -440 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} -860 -630 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} -860 -410 0 1 {name=l68 lab=VSS}
C {devices/capa.sym} -760 -470 0 0 {name=Cw94 value=10f}
C {devices/lab_pin.sym} -760 -440 0 1 {name=l69 lab=VSS}
C {devices/lab_wire.sym} -640 -400 0 0 {name=nSELP2B lab=SELP2B}
C {select_gate_end.sym} 0 0 0 0 {name=xg0}
C {devices/lab_pin.sym} 0 -100 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 0 100 0 1 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 160 -20 0 1 {name=l73 lab=EN0}
C {devices/lab_pin.sym} 200 40 0 1 {name=l74 lab=L0}
C {select_gate.sym} 0 240 0 0 {name=xg1}
C {devices/lab_pin.sym} 0 140 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 0 340 0 1 {name=l76 lab=VSS}
C {devices/lab_pin.sym} 160 220 0 1 {name=l77 lab=EN1}
C {devices/lab_pin.sym} 200 280 0 1 {name=l78 lab=L1}
C {select_gate.sym} 0 480 0 0 {name=xg2}
C {devices/lab_pin.sym} 0 380 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 0 580 0 1 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 160 460 0 1 {name=l81 lab=EN2}
C {devices/lab_pin.sym} 200 520 0 1 {name=l82 lab=L2}
C {select_gate.sym} 0 720 0 0 {name=xg3}
C {devices/lab_pin.sym} 0 620 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 0 820 0 1 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 160 700 0 1 {name=l85 lab=EN3}
C {pass_gate_off.sym} 300 760 0 0 {name=xd3}
C {devices/lab_pin.sym} 300 710 0 1 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 300 810 0 1 {name=l87 lab=VSS}
C {select_gate.sym} 0 960 0 0 {name=xg4}
C {devices/lab_pin.sym} 0 860 0 1 {name=l88 lab=VDD}
C {devices/lab_pin.sym} 0 1060 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 160 940 0 1 {name=l90 lab=EN4}
C {pass_gate_off.sym} 300 1000 0 0 {name=xd4}
C {devices/lab_pin.sym} 300 950 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 300 1050 0 1 {name=l92 lab=VSS}
C {select_gate.sym} 0 1200 0 0 {name=xg5}
C {devices/lab_pin.sym} 0 1100 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 0 1300 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 160 1180 0 1 {name=l95 lab=EN5}
C {pass_gate_off.sym} 300 1240 0 0 {name=xd5}
C {devices/lab_pin.sym} 300 1190 0 1 {name=l96 lab=VDD}
C {devices/lab_pin.sym} 300 1290 0 1 {name=l97 lab=VSS}
C {select_gate.sym} 0 1440 0 0 {name=xg6}
C {devices/lab_pin.sym} 0 1340 0 1 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 0 1540 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 160 1420 0 1 {name=l100 lab=EN6}
C {pass_gate_off.sym} 300 1480 0 0 {name=xd6}
C {devices/lab_pin.sym} 300 1430 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 300 1530 0 1 {name=l102 lab=VSS}
C {select_gate.sym} 0 1680 0 0 {name=xg7}
C {devices/lab_pin.sym} 0 1580 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 0 1780 0 1 {name=l104 lab=VSS}
C {devices/lab_pin.sym} 160 1660 0 1 {name=l105 lab=EN7}
C {pass_gate_off.sym} 300 1720 0 0 {name=xd7}
C {devices/lab_pin.sym} 300 1670 0 1 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 300 1770 0 1 {name=l107 lab=VSS}
C {select_gate_p2.sym} 0 1920 0 0 {name=xg8}
C {devices/lab_pin.sym} 0 1820 0 1 {name=l108 lab=VDD}
C {devices/lab_pin.sym} 0 2020 0 1 {name=l109 lab=VSS}
C {devices/lab_pin.sym} -200 1980 0 0 {name=l110 lab=SELP2}
C {devices/lab_pin.sym} 160 1900 0 1 {name=l111 lab=EN8}
C {pass_gate_off.sym} 300 1960 0 0 {name=xd8}
C {devices/lab_pin.sym} 300 1910 0 1 {name=l112 lab=VDD}
C {devices/lab_pin.sym} 300 2010 0 1 {name=l113 lab=VSS}
C {select_gate.sym} 0 2160 0 0 {name=xg9}
C {devices/lab_pin.sym} 0 2060 0 1 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 0 2260 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 160 2140 0 1 {name=l116 lab=EN9}
C {pass_gate_off.sym} 300 2200 0 0 {name=xd9}
C {devices/lab_pin.sym} 300 2150 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 300 2250 0 1 {name=l118 lab=VSS}
C {select_gate.sym} 0 2400 0 0 {name=xg10}
C {devices/lab_pin.sym} 0 2300 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 0 2500 0 1 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 160 2380 0 1 {name=l121 lab=EN10}
C {pass_gate_off.sym} 300 2440 0 0 {name=xd10}
C {devices/lab_pin.sym} 300 2390 0 1 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 300 2490 0 1 {name=l123 lab=VSS}
C {select_gate.sym} 0 2640 0 0 {name=xg11}
C {devices/lab_pin.sym} 0 2540 0 1 {name=l124 lab=VDD}
C {devices/lab_pin.sym} 0 2740 0 1 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 160 2620 0 1 {name=l126 lab=EN11}
C {pass_gate_off.sym} 300 2680 0 0 {name=xd11}
C {devices/lab_pin.sym} 300 2630 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 300 2730 0 1 {name=l128 lab=VSS}
C {select_gate.sym} 0 2880 0 0 {name=xg12}
C {devices/lab_pin.sym} 0 2780 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 0 2980 0 1 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 160 2860 0 1 {name=l131 lab=EN12}
C {pass_gate_off.sym} 300 2920 0 0 {name=xd12}
C {devices/lab_pin.sym} 300 2870 0 1 {name=l132 lab=VDD}
C {devices/lab_pin.sym} 300 2970 0 1 {name=l133 lab=VSS}
C {select_gate.sym} 0 3120 0 0 {name=xg13}
C {devices/lab_pin.sym} 0 3020 0 1 {name=l134 lab=VDD}
C {devices/lab_pin.sym} 0 3220 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 160 3100 0 1 {name=l136 lab=EN13}
C {pass_gate_off.sym} 300 3160 0 0 {name=xd13}
C {devices/lab_pin.sym} 300 3110 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 300 3210 0 1 {name=l138 lab=VSS}
C {select_gate.sym} 0 3360 0 0 {name=xg14}
C {devices/lab_pin.sym} 0 3260 0 1 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 0 3460 0 1 {name=l140 lab=VSS}
C {devices/lab_pin.sym} 160 3340 0 1 {name=l141 lab=EN14}
C {pass_gate_off.sym} 300 3400 0 0 {name=xd14}
C {devices/lab_pin.sym} 300 3350 0 1 {name=l142 lab=VDD}
C {devices/lab_pin.sym} 300 3450 0 1 {name=l143 lab=VSS}
C {select_gate.sym} 0 3600 0 0 {name=xg15}
C {devices/lab_pin.sym} 0 3500 0 1 {name=l144 lab=VDD}
C {devices/lab_pin.sym} 0 3700 0 1 {name=l145 lab=VSS}
C {devices/lab_pin.sym} 160 3580 0 1 {name=l146 lab=EN15}
C {pass_gate_off.sym} 300 3640 0 0 {name=xd15}
C {devices/lab_pin.sym} 300 3590 0 1 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 300 3690 0 1 {name=l148 lab=VSS}
C {select_gate_end.sym} 0 3840 0 0 {name=xg16}
C {devices/lab_pin.sym} 0 3740 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 0 3940 0 1 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 160 3820 0 1 {name=l151 lab=EN16}
C {pass_gate_off.sym} 300 3880 0 0 {name=xd16}
C {devices/lab_pin.sym} 300 3830 0 1 {name=l152 lab=VDD}
C {devices/lab_pin.sym} 300 3930 0 1 {name=l153 lab=VSS}
C {devices/lab_wire.sym} 440 3950 0 0 {name=nX lab=X}
C {p2_select.sym} 100 -2400 0 0 {name=xr10}
C {devices/lab_pin.sym} 100 -2480 0 1 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 100 -2320 0 1 {name=l156 lab=VSS}
C {devices/lab_pin.sym} 0 -2400 0 0 {name=l157 lab=SELP2}
C {devices/lab_pin.sym} -40 -2360 0 0 {name=l158 lab=L2}
C {p2_select.sym} 100 -2160 0 0 {name=xr9}
C {devices/lab_pin.sym} 100 -2240 0 1 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 100 -2080 0 1 {name=l160 lab=VSS}
C {devices/lab_pin.sym} 0 -2160 0 0 {name=l161 lab=SELP2}
C {devices/lab_pin.sym} -40 -2120 0 0 {name=l162 lab=L1}
C {p2_select.sym} 100 -1920 0 0 {name=xr8}
C {devices/lab_pin.sym} 100 -2000 0 1 {name=l163 lab=VDD}
C {devices/lab_pin.sym} 100 -1840 0 1 {name=l164 lab=VSS}
C {devices/lab_pin.sym} 0 -1920 0 0 {name=l165 lab=SELP2}
C {devices/lab_pin.sym} -40 -1880 0 0 {name=l166 lab=L0}
C {p2_select.sym} 100 -1680 0 0 {name=xr7}
C {devices/lab_pin.sym} 100 -1760 0 1 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 100 -1600 0 1 {name=l168 lab=VSS}
C {devices/lab_pin.sym} 0 -1680 0 0 {name=l169 lab=SELP2}
C {sky130_fd_pr/pfet_01v8.sym} -200 -1460 0 0 {name=MLT7P L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -1460 0 1 {name=l170 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 -1340 0 0 {name=MLT7N L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -1340 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} -180 -1490 0 1 {name=l172 lab=VDD}
C {devices/lab_pin.sym} -180 -1310 0 1 {name=l173 lab=VSS}
C {pass_gate_off.sym} 60 -1300 0 0 {name=xdt7}
C {devices/lab_pin.sym} 60 -1350 0 1 {name=l174 lab=VDD}
C {devices/lab_pin.sym} 60 -1250 0 1 {name=l175 lab=VSS}
C {devices/capa.sym} -20 -1490 0 0 {name=CwLT7 value=1f}
C {devices/lab_pin.sym} -20 -1460 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 -1060 0 0 {name=MRFP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -1060 0 1 {name=l177 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 -940 0 0 {name=MRFN L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -940 0 1 {name=l178 lab=VSS}
C {devices/lab_pin.sym} -180 -1090 0 1 {name=l179 lab=VDD}
C {devices/lab_pin.sym} -180 -910 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -20 -860 0 0 {name=MLFC L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 -860 0 1 {name=l181 lab=VSS}
C {devices/lab_pin.sym} 0 -890 0 1 {name=l182 lab=VSS}
C {devices/lab_pin.sym} 0 -830 0 1 {name=l183 lab=VSS}
C {pass_gate_off.sym} 210 -900 0 0 {name=xdf}
C {devices/lab_pin.sym} 210 -950 0 1 {name=l184 lab=VDD}
C {devices/lab_pin.sym} 210 -850 0 1 {name=l185 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1060 0 0 {name=MRFS L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -1060 0 1 {name=l186 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -940 0 0 {name=MPRFS L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -940 0 1 {name=l187 lab=VDD}
C {devices/lab_pin.sym} 380 -1060 0 0 {name=l188 lab=SELP2B}
C {devices/lab_pin.sym} 380 -940 0 0 {name=l189 lab=SELP2}
C {devices/capa.sym} 60 -1050 2 0 {name=Cw87 value=1f}
C {devices/lab_pin.sym} 60 -1080 0 1 {name=l190 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1200 0 1 {name=MZRK L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -1200 0 0 {name=l191 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -1100 0 0 {name=MZRP L=0.15 W=2.35 nf=1 mult=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1100 0 1 {name=l192 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -900 0 0 {name=MZRN L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -900 0 1 {name=l193 lab=VSS}
C {devices/lab_pin.sym} 780 -1230 0 0 {name=l194 lab=VDD}
C {devices/lab_pin.sym} 1020 -1130 0 1 {name=l195 lab=VDD}
C {devices/lab_pin.sym} 1020 -870 0 1 {name=l196 lab=VSS}
C {devices/capa.sym} 560 -950 0 0 {name=Cw86 value=3f}
C {devices/lab_pin.sym} 560 -920 0 1 {name=l197 lab=VSS}
C {devices/capa.sym} 1500 -950 0 0 {name=Cw93 value=5f}
C {devices/lab_pin.sym} 1500 -920 0 1 {name=l198 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 3800 0 1 {name=MXAK L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 3800 0 0 {name=l199 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 3900 0 0 {name=MXAP L=0.15 W=2.35 nf=1 mult=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 3900 0 1 {name=l200 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 4100 0 0 {name=MXAN L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 4100 0 1 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 780 3770 0 0 {name=l202 lab=VDD}
C {devices/lab_pin.sym} 1020 3870 0 1 {name=l203 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 4260 0 0 {name=MXAS L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 4260 0 1 {name=l204 lab=VSS}
C {devices/lab_pin.sym} 1020 4290 0 1 {name=l205 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 3900 0 0 {name=MXAL L=0.15 W=2.35 nf=1 mult=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 3900 0 1 {name=l206 lab=VDD}
C {devices/lab_pin.sym} 1260 3870 0 1 {name=l207 lab=VDD}
C {devices/lab_pin.sym} 980 4260 0 0 {name=l208 lab=LATEB}
C {devices/lab_pin.sym} 1220 3900 0 0 {name=l209 lab=LATEB}
C {devices/lab_wire.sym} 1020 4170 0 0 {name=nXAM lab=XAM}
C {sky130_fd_pr/pfet_01v8.sym} 1520 4260 0 0 {name=MKAP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 4260 0 1 {name=l211 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1520 4380 0 0 {name=MKAN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 4380 0 1 {name=l212 lab=VSS}
C {devices/lab_pin.sym} 1540 4230 0 1 {name=l213 lab=VDD}
C {devices/lab_pin.sym} 1540 4410 0 1 {name=l214 lab=VSS}
C {devices/capa.sym} 1620 4370 0 0 {name=CwAK1 value=1f}
C {devices/lab_pin.sym} 1620 4400 0 1 {name=l215 lab=VSS}
C {devices/capa.sym} 600 4050 0 0 {name=Cw84 value=8f}
C {devices/lab_pin.sym} 600 4080 0 1 {name=l216 lab=VSS}
C {devices/capa.sym} 1780 4050 0 0 {name=Cw91 value=5f}
C {devices/lab_pin.sym} 1780 4080 0 1 {name=l217 lab=VSS}
C {devices/capa.sym} 1100 4220 0 0 {name=CwXAM value=1f}
C {devices/lab_pin.sym} 1100 4250 0 1 {name=l218 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 4740 0 0 {name=MBP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 4740 0 1 {name=l219 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 4860 0 0 {name=MBN L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 4860 0 1 {name=l220 lab=VSS}
C {devices/lab_pin.sym} -180 4710 0 1 {name=l221 lab=VDD}
C {devices/lab_pin.sym} -180 4890 0 1 {name=l222 lab=VSS}
C {pass_gate_off.sym} 210 4900 0 0 {name=xdb}
C {devices/lab_pin.sym} 210 4850 0 1 {name=l223 lab=VDD}
C {devices/lab_pin.sym} 210 4950 0 1 {name=l224 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 4740 0 0 {name=MBS L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 4740 0 1 {name=l225 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 4860 0 0 {name=MPBS L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 4860 0 1 {name=l226 lab=VDD}
C {devices/lab_pin.sym} 380 4740 0 0 {name=l227 lab=VDD}
C {devices/lab_pin.sym} 380 4860 0 0 {name=l228 lab=VSS}
C {devices/capa.sym} 60 4750 2 0 {name=Cw88 value=1f}
C {devices/lab_pin.sym} 60 4720 0 1 {name=l229 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 4640 0 0 {name=MPBO L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 4640 0 1 {name=l230 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 4960 0 0 {name=MBO L=0.15 W=0.84 nf=1 mult=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 4960 0 1 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 620 4610 0 1 {name=l232 lab=VDD}
C {devices/lab_pin.sym} 620 4990 0 1 {name=l233 lab=VSS}
C {devices/lab_pin.sym} 580 4640 0 0 {name=l234 lab=VDD}
C {devices/lab_pin.sym} 580 4960 0 0 {name=l235 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 4600 0 1 {name=MYBK L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 4600 0 0 {name=l236 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 4700 0 0 {name=MYBP L=0.15 W=2.35 nf=1 mult=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 4700 0 1 {name=l237 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 4900 0 0 {name=MYBN L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 4900 0 1 {name=l238 lab=VSS}
C {devices/lab_pin.sym} 780 4570 0 0 {name=l239 lab=VDD}
C {devices/lab_pin.sym} 1020 4670 0 1 {name=l240 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 5060 0 0 {name=MYBS L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 5060 0 1 {name=l241 lab=VSS}
C {devices/lab_pin.sym} 1020 5090 0 1 {name=l242 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 4700 0 0 {name=MYBL L=0.15 W=2.35 nf=1 mult=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 4700 0 1 {name=l243 lab=VDD}
C {devices/lab_pin.sym} 1260 4670 0 1 {name=l244 lab=VDD}
C {devices/lab_pin.sym} 980 5060 0 0 {name=l245 lab=VDD}
C {devices/lab_pin.sym} 1220 4700 0 0 {name=l246 lab=VDD}
C {devices/lab_wire.sym} 1020 4970 0 0 {name=nYBM lab=YBM}
C {devices/capa.sym} 700 4850 0 0 {name=Cw85 value=8f}
C {devices/lab_pin.sym} 700 4880 0 1 {name=l248 lab=VSS}
C {devices/capa.sym} 1780 4850 0 0 {name=Cw92 value=5f}
C {devices/lab_pin.sym} 1780 4880 0 1 {name=l249 lab=VSS}
C {devices/capa.sym} 1100 5020 0 0 {name=CwYBM value=1f}
C {devices/lab_pin.sym} 1100 5050 0 1 {name=l250 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1520 5060 0 0 {name=MKBP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 5060 0 1 {name=l251 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1520 5180 0 0 {name=MKBN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 5180 0 1 {name=l252 lab=VSS}
C {devices/lab_pin.sym} 1540 5030 0 1 {name=l253 lab=VDD}
C {devices/lab_pin.sym} 1540 5210 0 1 {name=l254 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1740 5060 0 0 {name=MKIP L=0.15 W=1.18 nf=1 mult=1 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1760 5060 0 1 {name=l255 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1740 5180 0 0 {name=MKIN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 5180 0 1 {name=l256 lab=VSS}
C {devices/lab_pin.sym} 1760 5030 0 1 {name=l257 lab=VDD}
C {devices/lab_pin.sym} 1760 5210 0 1 {name=l258 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2060 5060 0 0 {name=MKNP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 5060 0 1 {name=l259 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 5060 0 0 {name=MKNQ L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 5060 0 1 {name=l260 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2240 5200 0 0 {name=MKNN L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 5200 0 1 {name=l261 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2240 5320 0 0 {name=MKNM L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 5320 0 1 {name=l262 lab=VSS}
C {devices/lab_pin.sym} 2080 5030 0 1 {name=l263 lab=VDD}
C {devices/lab_pin.sym} 2320 5030 0 1 {name=l264 lab=VDD}
C {devices/lab_pin.sym} 2260 5350 0 1 {name=l265 lab=VSS}
C {devices/lab_pin.sym} 2280 5060 0 0 {name=l266 lab=SELP2B}
C {devices/lab_pin.sym} 2220 5320 0 0 {name=l267 lab=SELP2B}
C {devices/lab_pin.sym} 2500 5130 0 1 {name=l268 lab=LATEB}
C {devices/capa.sym} 1620 5170 0 0 {name=CwBK1 value=1f}
C {devices/lab_pin.sym} 1620 5200 0 1 {name=l269 lab=VSS}
C {devices/capa.sym} 1880 5170 0 0 {name=CwBK2 value=1f}
C {devices/lab_pin.sym} 1880 5200 0 1 {name=l270 lab=VSS}
C {devices/capa.sym} 2420 5180 0 0 {name=CwLATEB value=2f}
C {devices/lab_pin.sym} 2420 5210 0 1 {name=l271 lab=VSS}
C {devices/capa.sym} 2340 5310 0 0 {name=CwKNM value=1f}
C {devices/lab_pin.sym} 2340 5340 0 1 {name=l272 lab=VSS}
C {devices/lab_wire.sym} 180 760 0 0 {name=nL3 lab=L3}
C {devices/lab_wire.sym} 180 1000 0 0 {name=nL4 lab=L4}
C {devices/lab_wire.sym} 180 1240 0 0 {name=nL5 lab=L5}
C {devices/lab_wire.sym} 180 1480 0 0 {name=nL6 lab=L6}
C {devices/lab_wire.sym} 180 1720 0 0 {name=nL7 lab=L7}
C {devices/lab_wire.sym} 180 1960 0 0 {name=nL8 lab=L8}
C {devices/lab_wire.sym} 180 2200 0 0 {name=nL9 lab=L9}
C {devices/lab_wire.sym} 180 2440 0 0 {name=nL10 lab=L10}
C {devices/lab_wire.sym} 180 2680 0 0 {name=nL11 lab=L11}
C {devices/lab_wire.sym} 180 2920 0 0 {name=nL12 lab=L12}
C {devices/lab_wire.sym} 180 3160 0 0 {name=nL13 lab=L13}
C {devices/lab_wire.sym} 180 3400 0 0 {name=nL14 lab=L14}
C {devices/lab_wire.sym} 180 3640 0 0 {name=nL15 lab=L15}
C {devices/lab_wire.sym} 180 3880 0 0 {name=nL16 lab=L16}
C {devices/lab_wire.sym} 300 -1420 0 0 {name=nZ lab=Z}
C {devices/lab_wire.sym} -100 -1470 0 0 {name=nLT7 lab=LT7}
C {devices/lab_wire.sym} 290 -1000 0 0 {name=nLF lab=LF}
C {devices/lab_wire.sym} 1580 4320 0 0 {name=nAK1 lab=AK1}
C {devices/lab_wire.sym} 290 4800 0 0 {name=nLB lab=LB}
C {devices/lab_wire.sym} 880 4800 0 0 {name=nY lab=Y}
C {devices/lab_wire.sym} 1670 5120 0 0 {name=nBK1 lab=BK1}
C {devices/lab_wire.sym} 2100 5200 0 0 {name=nBK2 lab=BK2}
C {devices/lab_wire.sym} 2300 5260 0 0 {name=nKNM lab=KNM}
T {W 1.68u: fans out to 17 gates} -1000 -680 0 0 0.15 0.15 {}
T {W 0.84u: fans out to 17 gates} -1000 -380 0 0 0.15 0.15 {}
T {off copies: every leg loaded as taps 8 to 10, which also drive the P2 legs} 180 840 0 0 0.15 0.15 {}
T {tap 8 (T16) is forced open by SELP2} -360 2050 0 0 0.15 0.15 {}
T {equal to the gate inverters} -172 -1515 0 0 0.15 0.15 {}
T {equal to the gate inverters} -172 -1314 0 0 0.15 0.15 {}
T {weak: only the return edge} -172 -1115 0 0 0.15 0.15 {}
T {W 0.84u: drives the shared node} -172 -914 0 0 0.15 0.15 {}
T {gate load on LF: P0 extra delay that sets c} -200 -780 0 0 0.15 0.15 {}
T {NMOS pass: passes the falling edge} 350 -1130 0 1 0.15 0.15 {}
T {PMOS half: restores the high level at ss} 440 -880 0 0 0.15 0.15 {}
T {P2 legs: the one-hot select picks tap 7 to 10 for RIN} -300 -2560 0 0 0.2 0.2 {}
T {P0: FBI leg, open while SELP2 is low} -300 -1160 0 0 0.15 0.15 {}
T {L 1u: weak keeper, restores high} 772 -1174 0 1 0.15 0.15 {}
T {hvt 2.35u: drives the detector input} 1028 -1074 0 0 0.15 0.15 {}
T {W 0.84u: drives the detector input} 1028 -874 0 0 0.15 0.15 {}
T {L 1u: weak keeper, restores high} 772 3826 0 1 0.15 0.15 {}
T {hvt 2.35u: drives the detector input} 1028 3926 0 0 0.15 0.15 {}
T {W 0.84u: drives the detector input} 1028 4126 0 0 0.15 0.15 {}
T {W 1.68u: series, off while LATEB is low} 1028 4286 0 0 0.15 0.15 {}
T {hvt 2.35u as MXAP: A 2 Td after B} 1268 3926 0 0 0.15 0.15 {}
T {copy of the B sense: A loaded as B} 1548 4286 0 0 0.15 0.15 {}
T {copy of the B sense: A loaded as B} 1548 4406 0 0 0.15 0.15 {}
T {weak: only the return edge} -172 4685 0 0 0.15 0.15 {}
T {W 0.84u: drives the shared node} -172 4886 0 0 0.15 0.15 {}
T {NMOS pass: passes the falling edge} 350 4670 0 1 0.15 0.15 {}
T {PMOS half: restores the high level at ss} 440 4920 0 0 0.15 0.15 {}
T {B leg: RO through a pass gate held on, matched to A} -300 4600 0 0 0.15 0.15 {}
T {off copy: equal leg loads} 628 4666 0 0 0.15 0.15 {}
T {16 off legs: Y loaded as X} 628 4986 0 0 0.15 0.15 {}
T {L 1u: weak keeper, restores high} 772 4626 0 1 0.15 0.15 {}
T {hvt 2.35u: drives the detector input} 1028 4726 0 0 0.15 0.15 {}
T {W 0.84u: drives the detector input} 1028 4926 0 0 0.15 0.15 {}
T {on copy: B falls as A} 1028 5086 0 0 0.15 0.15 {}
T {off copy: B loaded as A} 1268 4726 0 0 0.15 0.15 {}
T {minimum: least load on B} 1548 5086 0 0 0.15 0.15 {}
T {minimum: least load on B} 1548 5206 0 0 0.15 0.15 {}
T {hvt 1.18u: off while powered down} 1768 5086 0 0 0.15 0.15 {}
T {W 0.42u: light load on BK1} 1768 5206 0 0 0.15 0.15 {}
T {weak: only the return edge} 2088 5086 0 0 0.15 0.15 {}
T {weak: only the return edge} 2328 5086 0 0 0.15 0.15 {}
T {W 1.68u stack: fast LATEB fall} 2268 5226 0 0 0.15 0.15 {}
T {P0 only: P2 keeps its A edge} 2268 5346 0 0 0.15 0.15 {}
T {late flop bound: B sensed late holds A low through LATEB (P0 only)} 1520 5440 0 0 0.15 0.15 {}
