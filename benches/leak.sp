* Stage 1 leak with the pump firing zero pairs every cycle
* Two copies of stage 1 start two units above and below VREF and get a zero pair
* in each cycle with SWAP high, as in P2. The pair's constant charge is common to
* both, so the difference of their steps per cycle is the leak.
.include ../spice/stage1.sp
.include stage1_drive.inc.sp
.param tref=24.4n tedge=60p tfire=2n unit=24m cycles=4

* DRIVERS
VAS AS 0 PULSE({vdd} 0 {tfire} {tedge} {tedge} {tref/2} {tref})
VRSTS RSTS 0 PULSE(0 {vdd} {tfire-1n} {tedge} {tedge} 4n {tref})
VLOS LOS 0 {vdd}
XIA AS A0 VDD VSS bench_inverter
XTA A0 A A1B VDD VSS delay_unit
XTB A0 B B1B VDD VSS delay_unit
XLA A AL ALB VDD VSS delay_unit
XLB B BL BLB VDD VSS delay_unit
XIR RSTS RST1 VDD VSS bench_inverter
XIL LOS LO VDD VSS bench_inverter
XIH LO HI VDD VSS bench_inverter

* STAGE 1 COPIES
.subckt leak_slice A B RST1 HI LO IBD VREF VREFL VREFH V1 VDD VSS
XM1 IBP IBD VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM2 IBF IBD VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XS1 A B RST1 HI LO LO VREF VREFL VREFH IBP IBF V1 V1F SEL7 SEL8 SEL9 SEL10 VDD VSS stage1
.ends
XP A B RST1 HI LO IBD VREF VREFL VREFH V1P VDD VSS leak_slice
XN A B RST1 HI LO IBD VREF VREFL VREFH V1N VDD VSS leak_slice

.ic v(V1P)={vdd/2+2*unit} v(V1N)={vdd/2-2*unit}
.options reltol=1e-4
.save v(V1P) v(V1N)
.tran 10p {cycles*tref+1n} 0 20p
.meas tran vp1 FIND v(V1P) AT={tref+tfire-0.5n}
.meas tran vn1 FIND v(V1N) AT={tref+tfire-0.5n}
.meas tran vp2 FIND v(V1P) AT={(cycles-1)*tref+tfire-0.5n}
.meas tran vn2 FIND v(V1N) AT={(cycles-1)*tref+tfire-0.5n}
.meas tran step_plus_mv PARAM='1000*(vp2 - vp1)/(cycles - 2)'
.meas tran step_minus_mv PARAM='1000*(vn2 - vn1)/(cycles - 2)'
.meas tran leak_pct PARAM='100*(step_plus_mv - step_minus_mv)/(1000*(vp1 - vn1))'
.end
