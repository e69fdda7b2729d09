Stage 1 droop over one cycle against the unit step
.include ../spice/stage1.sp
.include stage1_drive.inc.sp
.param tref=24.4n tedge=60p tfire=5n tsettle=8n

* DRIVERS
* A comes from a source through a kit inverter and B from A through one delay
* unit, so the pair leads by one tap delay of the corner.
VAS AS 0 PULSE({vdd} 0 {tfire} {tedge} {tedge} 40n 100n)
XIA AS A VDD VSS bench_inverter
XTAP A B BB VDD VSS delay_unit

* PHASES
* HOLD sets V1 to VREF, RST1 opens the detector around the pair only, SWAP and
* CMP1 stay low. V1 is read tsettle after the pair, once V1F is back and the
* charge that its dip coupled into V1 through the follower's input pair has
* returned.
VHOLDS HOLDS 0 PWL(0 0 2n 0 {2n+tedge} {vdd})
VRSTS RSTS 0 PWL(0 0 4n 0 {4n+tedge} {vdd} {tfire+3n} {vdd} {tfire+3n+tedge} 0)
VLOS LOS 0 {vdd}
XIH HOLDS HOLD VDD VSS bench_inverter
XIR RSTS RST1 VDD VSS bench_inverter
XIS LOS SWAP VDD VSS bench_inverter
XIC LOS CMP1 VDD VSS bench_inverter

* BIAS
XM2 IBP IBD VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM3 IBF IBD VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* STAGE 1
XS1 A B RST1 SWAP CMP1 HOLD VREF VREFL VREFH IBP IBF V1 V1F SEL7 SEL8 SEL9 SEL10 VDD VSS stage1
XLD7 SEL7 SEL7L VDD VSS bench_inverter
XLD8 SEL8 SEL8L VDD VSS bench_inverter
XLD9 SEL9 SEL9L VDD VSS bench_inverter
XLD10 SEL10 SEL10L VDD VSS bench_inverter

.options reltol=1e-4 abstol=1e-15 chgtol=1e-18
.save v(V1) v(A) v(B)
.tran 5p {tfire+tsettle+tref+1n} 0 20p
.meas tran v1_before FIND v(V1) AT={tfire-0.5n}
.meas tran v1_after FIND v(V1) AT={tfire+tsettle}
.meas tran v1_end FIND v(V1) AT={tfire+tsettle+tref}
.meas tran td TRIG v(A) VAL={vdd/2} RISE=1 TARG v(B) VAL={vdd/2} RISE=1
.meas tran unit_mv PARAM='1000*(v1_after - v1_before)'
.meas tran droop_mv PARAM='1000*(v1_end - v1_after)'
.meas tran droop_pct PARAM='100*abs(droop_mv)/unit_mv'
.meas tran td_ps PARAM='td*1e12'
.end
