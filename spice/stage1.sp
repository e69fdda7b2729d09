* Lasmir stage 1

.subckt stage1_nor2 A B Y VDD VSS
* The stacked PMOS are hvt, to leak little while powered down, and 5.6 times the NMOS width, so the
* select rises about as fast as it falls.
XM1 YP A VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2.35 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
XM2 Y B YP VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2.35 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
XM3 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 Y B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CwYP YP VSS 1f
.ends stage1_nor2

.subckt stage1 A B RST1 SWAP CMP1 HOLD VREF VREFL VREFH IBP IBF V1 V1F SEL7 SEL8 SEL9 SEL10 VDD VSS

* CORE
* Detector, pump, C1 and comparators L, M and H are drawn as one cell. The pump
* dumps into V1F, the follower's copy of V1, so its cascode nodes keep their
* level when the current is steered and share no charge with C1.
XCORE A B RST1 SWAP CMP1 IBP VREF VREFL VREFH V1 V1F L LB M MB H HB VDD VSS stage1_core

* FOLLOWER
XFOL V1 V1F IBF VDD VSS ota_follower

* D1 DECODE
* One-hot select of the P2 B leg, tap 8 + D1 with D1 from -1 to 2. M decides first, so a
* bubble reads as the outer comparator on M's side: H counts only with M high, L only with M low.
XSEL10 MB HB SEL10 VDD VSS stage1_nor2
XSEL9 MB H SEL9 VDD VSS stage1_nor2
XSEL8 M LB SEL8 VDD VSS stage1_nor2
XSEL7 M L SEL7 VDD VSS stage1_nor2

* HOLD SWITCH
* Long and narrow: when open, both devices see a reverse gate bias and add
* only junction leakage to C1.
XM1 HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.18 nf=1 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
XM2 HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3 V1 HOLD VREF VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 V1 HOLDB VREF VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOADS
CwV1 V1 VSS 4f
CwV1F V1F VSS 3f
CwHOLDB HOLDB VSS 1f
CwL L VSS 2f
CwLB LB VSS 2f
CwM M VSS 2f
CwMB MB VSS 2f
CwH H VSS 2f
CwHB HB VSS 2f
CwSEL7 SEL7 VSS 10f
CwSEL8 SEL8 VSS 10f
CwSEL9 SEL9 VSS 10f
CwSEL10 SEL10 VSS 10f
.ends
