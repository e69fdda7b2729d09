* FLOP INPUT LOAD
* A tap sees only the input inverters of sa_flop, so this load copies them with the latch pair gate.
* Like the flop's, its PMOS are hvt, because DB sits high while powered down.
.subckt delay_line_flop_load D DB VDD VSS
XM1 DI D VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.18 nf=1 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
XM2 DI D VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3 DBI DB VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.18 nf=1 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
XM4 DBI DB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5 VSS DI VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM6 VSS DBI VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CwDI DI VSS 1f
CwDBI DBI VSS 1f
.ends delay_line_flop_load

* PFD 2 INPUT LOAD
* The first inverter of the buffers that take T8 and T9 to pump 2's PFD.
.subckt delay_line_pfd_load IN OUT VDD VSS
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CwOUT OUT VSS 2f
.ends delay_line_pfd_load

* GATE INPUT LOAD
.subckt delay_line_gate_load IN VDD VSS
XMP L IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN L IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS L VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD L VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CwL L VSS 1f
.ends delay_line_gate_load

.subckt delay_line REF LREF L2 FB EN RIN RO FBI T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14
+ TB15 TB16 P8 P9 VDD VSS

* The PMOS that sit off while powered down are hvt. Those of FB1, FBI, P8 and P9 are 1.4 times
* as wide, which keeps the standard device's drive at tt, and LIN's copies the delay unit's
* second inverter, so that unit 1 sees a tap's edge.

* INPUT GATE
XMI1 LINB EN I1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMI2 I1 REF I2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMI3 I2 LREF VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMI4 I1 L2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMI5 LINB EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI6 I3 REF VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMI7 I3 LREF VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMI8 LINB L2 I3 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMI9 LIN LINB VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMI10 LIN LINB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* FB GATE AND CLOCK BUFFER
XMF1 FBB FB F1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF2 F1 EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF3 FBB FB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF4 FBB EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF5 FB1 FBB VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMF6 FB1 FBB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF7 FB2 FB1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6.0 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMF8 FB2 FB1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMF9 FBI FB2 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=7.0 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 mult=4 m=4
XMF10 FBI FB2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=4 m=4

* LINE
XU1 LIN T1 TB1 VDD VSS delay_unit
XU2 T1 T2 TB2 VDD VSS delay_unit
XU3 T2 T3 TB3 VDD VSS delay_unit
XU4 T3 T4 TB4 VDD VSS delay_unit
XU5 T4 T5 TB5 VDD VSS delay_unit
XU6 T5 T6 TB6 VDD VSS delay_unit
XU7 T6 T7 TB7 VDD VSS delay_unit
XU8 T7 T8 TB8 VDD VSS delay_unit
XU9 T8 T9 TB9 VDD VSS delay_unit
XU10 T9 T10 TB10 VDD VSS delay_unit
XU11 T10 T11 TB11 VDD VSS delay_unit
XU12 T11 T12 TB12 VDD VSS delay_unit
XU13 T12 T13 TB13 VDD VSS delay_unit
XU14 T13 T14 TB14 VDD VSS delay_unit
XU15 T14 T15 TB15 VDD VSS delay_unit
XU16 T15 T16 TB16 VDD VSS delay_unit
XU17 T16 T17 NB17 VDD VSS delay_unit
XU18 T17 T18 NB18 VDD VSS delay_unit
XU19 T18 T19 NB19 VDD VSS delay_unit
XU20 T19 T20 NB20 VDD VSS delay_unit
XU21 T20 T21 NB21 VDD VSS delay_unit
XU22 T21 T22 NB22 VDD VSS delay_unit
XU23 T22 T23 NB23 VDD VSS delay_unit
XU24 T23 T24 NB24 VDD VSS delay_unit

* REPLICA
XR1 RIN R1 RB1 VDD VSS delay_unit
XR2 R1 R2 RB2 VDD VSS delay_unit
XR3 R2 R3 RB3 VDD VSS delay_unit
XR4 R3 R4 RB4 VDD VSS delay_unit
XR5 R4 R5 RB5 VDD VSS delay_unit
XR6 R5 R6 RB6 VDD VSS delay_unit
XR7 R6 R7 RB7 VDD VSS delay_unit
XR8 R7 RO RB8 VDD VSS delay_unit

* LOADS MATCHED TO THE MEASURING UNITS
* The line input carries a tap's loads, so that the first unit sees the same input edge as the others.
XLF0 LIN LINB VDD VSS delay_line_flop_load
XU25 T24 NT25 NB25 VDD VSS delay_unit
XR9 RO NR9 NRB9 VDD VSS delay_unit
XLF17 T17 NB17 VDD VSS delay_line_flop_load
XLF18 T18 NB18 VDD VSS delay_line_flop_load
XLF19 T19 NB19 VDD VSS delay_line_flop_load
XLF20 T20 NB20 VDD VSS delay_line_flop_load
XLF21 T21 NB21 VDD VSS delay_line_flop_load
XLF22 T22 NB22 VDD VSS delay_line_flop_load
XLF23 T23 NB23 VDD VSS delay_line_flop_load
XLF24 T24 NB24 VDD VSS delay_line_flop_load
XRF1 R1 RB1 VDD VSS delay_line_flop_load
XRF2 R2 RB2 VDD VSS delay_line_flop_load
XRF3 R3 RB3 VDD VSS delay_line_flop_load
XRF4 R4 RB4 VDD VSS delay_line_flop_load
XRF5 R5 RB5 VDD VSS delay_line_flop_load
XRF6 R6 RB6 VDD VSS delay_line_flop_load
XRF7 R7 RB7 VDD VSS delay_line_flop_load
XRF8 RO RB8 VDD VSS delay_line_flop_load
XLG0 LIN VDD VSS delay_line_gate_load
XLG1 T1 VDD VSS delay_line_gate_load
XLG2 T2 VDD VSS delay_line_gate_load
XLG3 T3 VDD VSS delay_line_gate_load
XLG4 T4 VDD VSS delay_line_gate_load
XLG5 T5 VDD VSS delay_line_gate_load
XLG6 T6 VDD VSS delay_line_gate_load
* T7's gate load is the edge select's tap 7 leg.
XRG1 R1 VDD VSS delay_line_gate_load
XRG2 R2 VDD VSS delay_line_gate_load
XRG3 R3 VDD VSS delay_line_gate_load
XRG4 R4 VDD VSS delay_line_gate_load
XRG5 R5 VDD VSS delay_line_gate_load
XRG6 R6 VDD VSS delay_line_gate_load
XRG7 R7 VDD VSS delay_line_gate_load

* PFD 2 TAPS
* T8 and T9 reach pump 2's PFD through two inverters. Every other tap, the line input and
* the replica nodes carry a copy of the first one, so no unit is slower than the rest.
XP8 T8 P8N VDD VSS delay_line_pfd_load
XP8B P8 P8N VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2.35 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
XP8C P8 P8N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP9 T9 P9N VDD VSS delay_line_pfd_load
XP9B P9 P9N VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2.35 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
XP9C P9 P9N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CwP8 P8 VSS 3f
CwP9 P9 VSS 3f
XPDLIN LIN PDLIN VDD VSS delay_line_pfd_load
XPDT1 T1 PDT1 VDD VSS delay_line_pfd_load
XPDT2 T2 PDT2 VDD VSS delay_line_pfd_load
XPDT3 T3 PDT3 VDD VSS delay_line_pfd_load
XPDT4 T4 PDT4 VDD VSS delay_line_pfd_load
XPDT5 T5 PDT5 VDD VSS delay_line_pfd_load
XPDT6 T6 PDT6 VDD VSS delay_line_pfd_load
XPDT7 T7 PDT7 VDD VSS delay_line_pfd_load
XPDT10 T10 PDT10 VDD VSS delay_line_pfd_load
XPDT11 T11 PDT11 VDD VSS delay_line_pfd_load
XPDT12 T12 PDT12 VDD VSS delay_line_pfd_load
XPDT13 T13 PDT13 VDD VSS delay_line_pfd_load
XPDT14 T14 PDT14 VDD VSS delay_line_pfd_load
XPDT15 T15 PDT15 VDD VSS delay_line_pfd_load
XPDT16 T16 PDT16 VDD VSS delay_line_pfd_load
XPDT17 T17 PDT17 VDD VSS delay_line_pfd_load
XPDT18 T18 PDT18 VDD VSS delay_line_pfd_load
XPDT19 T19 PDT19 VDD VSS delay_line_pfd_load
XPDT20 T20 PDT20 VDD VSS delay_line_pfd_load
XPDT21 T21 PDT21 VDD VSS delay_line_pfd_load
XPDT22 T22 PDT22 VDD VSS delay_line_pfd_load
XPDT23 T23 PDT23 VDD VSS delay_line_pfd_load
XPDT24 T24 PDT24 VDD VSS delay_line_pfd_load
XPDR1 R1 PDR1 VDD VSS delay_line_pfd_load
XPDR2 R2 PDR2 VDD VSS delay_line_pfd_load
XPDR3 R3 PDR3 VDD VSS delay_line_pfd_load
XPDR4 R4 PDR4 VDD VSS delay_line_pfd_load
XPDR5 R5 PDR5 VDD VSS delay_line_pfd_load
XPDR6 R6 PDR6 VDD VSS delay_line_pfd_load
XPDR7 R7 PDR7 VDD VSS delay_line_pfd_load
XPDRO RO PDRO VDD VSS delay_line_pfd_load

* WIRE LOADS
* Taps and replica nodes carry the same route to the flops and the edge select.
CwI1 I1 VSS 1f
CwI2 I2 VSS 1f
CwI3 I3 VSS 1f
CwF1 F1 VSS 1f
CwLIN LIN VSS 3f
CwLINB LINB VSS 2f
CwFBB FBB VSS 2f
CwFB1 FB1 VSS 3f
CwFB2 FB2 VSS 5f
CwFBI FBI VSS 40f
CwT1 T1 VSS 3f
CwT2 T2 VSS 3f
CwT3 T3 VSS 3f
CwT4 T4 VSS 3f
CwT5 T5 VSS 3f
CwT6 T6 VSS 3f
CwT7 T7 VSS 3f
CwT8 T8 VSS 3f
CwT9 T9 VSS 3f
CwT10 T10 VSS 3f
CwT11 T11 VSS 3f
CwT12 T12 VSS 3f
CwT13 T13 VSS 3f
CwT14 T14 VSS 3f
CwT15 T15 VSS 3f
CwT16 T16 VSS 3f
CwT17 T17 VSS 3f
CwT18 T18 VSS 3f
CwT19 T19 VSS 3f
CwT20 T20 VSS 3f
CwT21 T21 VSS 3f
CwT22 T22 VSS 3f
CwT23 T23 VSS 3f
CwT24 T24 VSS 3f
CwTB1 TB1 VSS 2f
CwTB2 TB2 VSS 2f
CwTB3 TB3 VSS 2f
CwTB4 TB4 VSS 2f
CwTB5 TB5 VSS 2f
CwTB6 TB6 VSS 2f
CwTB7 TB7 VSS 2f
CwTB8 TB8 VSS 2f
CwTB9 TB9 VSS 2f
CwTB10 TB10 VSS 2f
CwTB11 TB11 VSS 2f
CwTB12 TB12 VSS 2f
CwTB13 TB13 VSS 2f
CwTB14 TB14 VSS 2f
CwTB15 TB15 VSS 2f
CwTB16 TB16 VSS 2f
CwNB17 NB17 VSS 2f
CwNB18 NB18 VSS 2f
CwNB19 NB19 VSS 2f
CwNB20 NB20 VSS 2f
CwNB21 NB21 VSS 2f
CwNB22 NB22 VSS 2f
CwNB23 NB23 VSS 2f
CwNB24 NB24 VSS 2f
CwR1 R1 VSS 3f
CwRB1 RB1 VSS 2f
CwR2 R2 VSS 3f
CwRB2 RB2 VSS 2f
CwR3 R3 VSS 3f
CwRB3 RB3 VSS 2f
CwR4 R4 VSS 3f
CwRB4 RB4 VSS 2f
CwR5 R5 VSS 3f
CwRB5 RB5 VSS 2f
CwR6 R6 VSS 3f
CwRB6 RB6 VSS 2f
CwR7 R7 VSS 3f
CwRB7 RB7 VSS 2f
CwR8 RO VSS 3f
CwRB8 RB8 VSS 2f
.ends delay_line
