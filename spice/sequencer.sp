* Lasmir sequencer

* GATES
* Minimum devices; the sequencer only has to meet the 6.1 ns phase grid. The PMOS of the
* inverters and NAND gates are hvt, 1.4 times as wide for the standard device's drive at tt,
* since half of them sit off while powered down. The NOR's series pair leaks little as it is.
.subckt seq_inv a y vdd vss wn=0.42 wp=1.18
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
cw y vss 1f
.ends

.subckt seq_nand2 a b y vdd vss wn=0.64 wp=1.18
xmn1 y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmn2 mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmp1 y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xmp2 y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
cw y vss 1f
.ends

.subckt seq_nand3 a b c y vdd vss wn=0.84 wp=1.18
xmn1 y a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmn2 m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmn3 m2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmp1 y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xmp2 y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xmp3 y c vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
cw y vss 1f
.ends

.subckt seq_nor2 a b y vdd vss wn=0.42 wp=1.26
xmn1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmn2 y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xmp2 y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
cw y vss 1f
.ends

.subckt seq_tg a y en enb vdd vss
xmn a en y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp a enb y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

* FLIP-FLOP
* Master-slave, transparent master while ck is low, so q follows d at ck's rising edge.
* r high clears q whatever the clock, and rb is its complement, which every flip-flop takes
* from the enable chain. The master's NAND holds its output high during the clear, so a
* transparent slave also stores the cleared state and q stays low after release.
.subckt seq_dffr d ck r rb q vdd vss
xckb ck ckb vdd vss seq_inv
xck ckb cki vdd vss seq_inv
xt1 d m1 ckb cki vdd vss seq_tg
xn1 m1 rb m2 vdd vss seq_nand2
xi1 m2 m1f vdd vss seq_inv
xt2 m1f m1 cki ckb vdd vss seq_tg
xt3 m2 s1 cki ckb vdd vss seq_tg
xn2 s1 r q vdd vss seq_nor2
xi2 q s1f vdd vss seq_inv
xt4 s1f s1 ckb cki vdd vss seq_tg
.ends

* SEQUENCER
.subckt sequencer ENABLE CLK4 REF EN ENB LREF L2 SELP2 RST1 RST2 FRST CMP1 CMP2 SAMP XFER OCLK HOLD VDD VSS

* enable and input gates
xen0 ENABLE enb0 VDD VSS seq_inv
xen1 enb0 EN VDD VSS seq_inv wn=0.84 wp=2.35
xen2 EN ENB VDD VSS seq_inv wn=0.84 wp=2.35
xck0 CLK4 EN ckn VDD VSS seq_nand2
xck1 ckn ck VDD VSS seq_inv wn=0.84 wp=2.35
xrf0 REF EN refn VDD VSS seq_nand2
xrf1 refn refg VDD VSS seq_inv

* phase state
* s1 and s2 take REF at CLK4's falling edges, r1 and r2 copy them at the rising edges.
* Both pairs count in Gray code, so every decode below changes on one edge only.
xs1 refg ckn ENB EN s1 VDD VSS seq_dffr
xs2 s1 ckn ENB EN s2 VDD VSS seq_dffr
xr1 s1 ck ENB EN r1 VDD VSS seq_dffr
xr2 s2 ck ENB EN r2 VDD VSS seq_dffr
xs1i s1 s1b VDD VSS seq_inv
xs2i s2 s2b VDD VSS seq_inv
xr1i r1 r1b VDD VSS seq_inv
xr2i r2 r2b VDD VSS seq_inv

* launch window and unit mode
xlr0 s2 lrefi VDD VSS seq_inv
xlr1 lrefi lrefb VDD VSS seq_inv
xlr2 lrefb LREF VDD VSS seq_inv wn=0.84 wp=2.35
xsp0 s2 selp2b VDD VSS seq_inv
xsp1 selp2b SELP2 VDD VSS seq_inv wn=0.84 wp=2.35
xc20 s2b cmp2i VDD VSS seq_inv
xc21 cmp2i CMP2 VDD VSS seq_inv wn=0.84 wp=2.35

* P1: comparator 1
xp10 r1 r2b p1n VDD VSS seq_nand2
xp11 p1n CMP1 VDD VSS seq_inv wn=0.84 wp=2.35

* P2: transfer, PFD 2, second launch, output clock
xp20 r1 r2 p2n VDD VSS seq_nand2
xp21 p2n p2 VDD VSS seq_inv
xrs2 p2 RST2 VDD VSS seq_inv wn=0.84 wp=2.35
xl20 r1 r2 s1 l2n VDD VSS seq_nand3
xl21 l2n L2 VDD VSS seq_inv wn=0.84 wp=2.35
xoc0 r1 r2 s1 ocn VDD VSS seq_nand3
xoc1 ocn OCLK VDD VSS seq_inv wn=0.84 wp=2.35

* P3 up to CLK4's falling edge: flop reset and Cs sampling
* FRST also holds the sampler flops reset while powered down, so that no edge select gate
* is left open by a flop state from before.
xp30 r1b r2 s2 p3n VDD VSS seq_nand3
xp31 p3n p3 VDD VSS seq_inv
xfr0 p3n EN frst0 VDD VSS seq_nand2
xfr1 frst0 frstb VDD VSS seq_inv
xfr2 frstb FRST VDD VSS seq_inv wn=0.84 wp=2.35

* SAMP and XFER share CLK4's rising edge at 18.3 ns, so each is gated by the other's complement.
xxf0 p2 sampb xfn VDD VSS seq_nand2
xxf1 xfn xfd VDD VSS seq_inv
xxf2 xfd xfdn VDD VSS seq_inv
xxf3 xfdn XFER VDD VSS seq_inv
xsa0 p3 xfdn san VDD VSS seq_nand2
xsa1 san sampi VDD VSS seq_inv
xsa2 sampi sampb VDD VSS seq_inv
xsa3 sampb SAMP VDD VSS seq_inv

* PFD 1 reset in P1 and P3, and while powered down
xrs1 p1n p3n EN RST1 VDD VSS seq_nand3 wn=1.68 wp=2.35

* WAKE COUNTER
* Ripple count of OCLK edges. Bit 4 ends HOLD and stops the count by gating its clock.
xwc0 OCLK w4b wck VDD VSS seq_nand2
xwb0 w0b wck ENB EN w0 VDD VSS seq_dffr
xwi0 w0 w0b VDD VSS seq_inv
xwb1 w1b w0b ENB EN w1 VDD VSS seq_dffr
xwi1 w1 w1b VDD VSS seq_inv
xwb2 w2b w1b ENB EN w2 VDD VSS seq_dffr
xwi2 w2 w2b VDD VSS seq_inv
xwb3 w3b w2b ENB EN w3 VDD VSS seq_dffr
xwi3 w3 w3b VDD VSS seq_inv
xwb4 w4b w3b ENB EN w4 VDD VSS seq_dffr
xwi4 w4 w4b VDD VSS seq_inv
xho0 w4 HOLD VDD VSS seq_inv wn=0.84 wp=2.35

.ends
