* Lasmir stage 2

.subckt stage2 V1F P8 P9 RST2 SAMP XFER CMP2 HOLD VREF IBP IBO IBD V2 D2 D2B VDD VSS

* PHASE COMPLEMENTS
XM1 XFERB XFER VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 XFERB XFER VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* HOLD is high while powered down, so HOLDB's PMOS is hvt, 1.4 times as wide.
XM3 HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM4 HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SAMPLING CAPACITOR
* The switches are lvt and wide: at ss, 1.62 V and -40 C a standard pair barely
* conducts at mid-rail, and the loop gain rises sharply once Cs drops behind its switch.
* The sampling switch is a lone NMOS because the channel charges of a pair both
* follow V1F with the same sign and would add 6% to the interstage gain.
XCS TOP VREF sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1 m=1
XM5 TOP SAMP V1F VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* The transfer pair is sized so that the holes of its PMOS cancel the electrons
* of its NMOS at turn-off, which leaves a constant below 0.1 unit per cycle.
XM6 TOP XFER SUM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM7 TOP XFERB SUM VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* LOAD MATCHING CAPACITOR
* Cm takes the place of Cs on the summing node whenever XFER is low, so the
* integrator loop sees the same feedback factor and load in both phases. Without
* it the loop gain triples while Cs is out and the phase margin falls below 30 deg.
XCM TOPM VREF sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1 m=1
XM8 TOPM XFERB SUM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* INTEGRATOR
XOTA VREF SUM V2 IBO VDD VSS ota_folded
XCF SUM V2 sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=2 m=2
XM9 SUM HOLD V2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 SUM HOLDB V2 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* UNIT PUMP
* SWAP = D2B: P8 leads P9 by one tap, so D2 = 1 routes the longer pulse to UP and lowers V2.
XPFD P8 P9 RST2 D2B UP UPB DN DNB VDD VSS pfd
XCP UP UPB DN DNB SUM DUMP IBP VDD VSS charge_pump

* DUMP BUFFER
* The pump's idle current and its source-sink imbalance go to a follower of VREF, not to
* VREF itself, whose divider has 37.5 kOhm behind it.
XDB VREF DUMP IBD VDD VSS ota_follower

* COMPARATOR
XCMP CMP2 V2 VREF D2 D2B VDD VSS comparator

* WIRE LOADS
CwXFERB XFERB VSS 2f
CwHOLDB HOLDB VSS 2f
CwTOP TOP VSS 2f
CwTOPM TOPM VSS 2f
CwSUM SUM VSS 3f
CwDUMP DUMP VSS 3f
CwV2 V2 VSS 5f
CwUP UP VSS 2f
CwUPB UPB VSS 2f
CwDN DN VSS 2f
CwDNB DNB VSS 2f
.ends
