* Stage 1 with a forced V1, its decode loaded by the edge select's P2 legs
.include ../spice/stage1.sp
.include stage1_drive.inc.sp
.param tref=24.4n tedge=60p

* BIAS
XMP IBP IBD VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMF IBF IBD VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* PHASES
* Each source is the inverse of its phase, since a bench inverter drives the pin.
* CMP1 is high from 6.1 to 12.2 ns, RST1 from 6.1 to 12.2 and 18.3 to 21.35 ns,
* and SELP2, which drives SWAP, from 9.15 to 21.35 ns.
* RST1 is also high from the start, so the detector leaves the operating point in
* reset; at ff it came out pumping and took V1 0.5 V off its source.
VCMP1S CMP1S 0 PULSE({vdd} 0 6.1n {tedge} {tedge} {6.1n-tedge} {tref})
VSELP2S SELP2S 0 PULSE({vdd} 0 9.15n {tedge} {tedge} {12.2n-tedge} {tref})
VRST1S RST1S 0 PWL(0 0 12.2n 0 {12.2n+tedge} {vdd} 18.3n {vdd} {18.3n+tedge} 0 21.35n 0 {21.35n+tedge} {vdd} {tref} {vdd}
+ {tref+6.1n} {vdd} {tref+6.1n+tedge} 0 {tref+12.2n} 0 {tref+12.2n+tedge} {vdd}
+ {tref+18.3n} {vdd} {tref+18.3n+tedge} 0 {tref+21.35n} 0 {tref+21.35n+tedge} {vdd} {2*tref} {vdd}) r={tref}
XICMP1 CMP1S CMP1 VDD VSS bench_inverter
XISELP2 SELP2S SELP2 VDD VSS bench_inverter
XIRST1 RST1S RST1 VDD VSS bench_inverter

* QUIET PUMP
* A and B stay low, so the detector never fires, and HOLD stays low.
VHIGH HIGH 0 {vdd}
XIA HIGH A VDD VSS bench_inverter
XIB HIGH B VDD VSS bench_inverter
XIHOLD HIGH HOLD VDD VSS bench_inverter

* FORCED V1
* 10 kOhm stands for a real source, so V1 takes the comparators' kickback on C1
* during a decision as in the converter. A stiff source hides it, and moved the
* drawn core's M threshold up by about 5 mV at tt.
RV1 V1S V1 10k

XDUT A B RST1 SELP2 CMP1 HOLD VREF VREFL VREFH IBP IBF V1 V1F SEL7 SEL8 SEL9 SEL10 VDD VSS stage1

* EDGE SELECT LOAD
XR7 SEL7 SELP2 VSS Z VDD VSS p2_select
XR8 SEL8 SELP2 VSS Z VDD VSS p2_select
XR9 SEL9 SELP2 VSS Z VDD VSS p2_select
XR10 SEL10 SELP2 VSS Z VDD VSS p2_select
CwZ Z VSS 3f
