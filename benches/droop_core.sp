Stage 1 core droop over one cycle against the unit step
* The follower and the delay unit are bench parts here, not drawn cells, so the
* row is judged on the extracted core.
.include $ROOT/build/xschem/ota_follower.spice
.include $ROOT/build/xschem/delay_unit.spice
.include stage1_drive.inc.sp
.param tref=24.4n tedge=60p tfire=5n tsettle=8n

* DRIVERS
* A comes from a source through a kit inverter and B from A through one delay
* unit, so the pair leads by one tap delay of the corner. B0 comes from a second
* inverter on the same source, so a second core sees a zero pair.
VAS AS 0 PULSE({vdd} 0 {tfire} {tedge} {tedge} 40n 100n)
XIA AS A VDD VSS bench_inverter
XTAP A B BB VDD VSS delay_unit
XIZ AS B0 VDD VSS bench_inverter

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

* CORE SLICE
* The unit is the one-tap step less the zero-pair step, so a detector offset
* is not counted as charge of the residual.
.subckt droop_slice A B RST1 SWAP CMP1 HOLD IBD VREF VREFL VREFH V1 VDD VSS
* BIAS
* Each slice has its own pump and follower currents.
XM2 IBP IBD VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM3 IBF IBD VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* HOLD SWITCH
* The same devices as in stage 1, so C1 sees the switch's junction leakage as it does there.
XM4 HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.18 nf=1 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
XM5 HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6 V1 HOLD VREF VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM7 V1 HOLDB VREF VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCORE A B RST1 SWAP CMP1 IBP VREF VREFL VREFH V1 V1F L LB M MB H HB VDD VSS stage1_core
XFOL V1 V1F IBF VDD VSS ota_follower
XLDL L LL VDD VSS bench_inverter
XLDLB LB LBL VDD VSS bench_inverter
XLDM M ML VDD VSS bench_inverter
XLDMB MB MBL VDD VSS bench_inverter
XLDH H HL VDD VSS bench_inverter
XLDHB HB HBL VDD VSS bench_inverter
.ends

XONE A B RST1 SWAP CMP1 HOLD IBD VREF VREFL VREFH V1 VDD VSS droop_slice
XZERO A B0 RST1 SWAP CMP1 HOLD IBD VREF VREFL VREFH V1Z VDD VSS droop_slice

.options reltol=1e-4 abstol=1e-15 chgtol=1e-18
.save v(V1) v(V1Z) v(A) v(B)
.tran 5p {tfire+tsettle+tref+1n} 0 20p
.meas tran v1_before FIND v(V1) AT={tfire-0.5n}
.meas tran v1_after FIND v(V1) AT={tfire+tsettle}
.meas tran v1_end FIND v(V1) AT={tfire+tsettle+tref}
.meas tran zero_before FIND v(V1Z) AT={tfire-0.5n}
.meas tran zero_after FIND v(V1Z) AT={tfire+tsettle}
.meas tran td TRIG v(A) VAL={vdd/2} RISE=1 TARG v(B) VAL={vdd/2} RISE=1
.meas tran zero_mv PARAM='1000*(zero_after - zero_before)'
.meas tran unit_mv PARAM='1000*(v1_after - v1_before) - zero_mv'
.meas tran droop_mv PARAM='1000*(v1_end - v1_after)'
* A unit of zero or less means the detector misfired, so the row is made to fail
* rather than pass on a negative share.
.meas tran droop_pct PARAM='unit_mv > 0 ? 100*abs(droop_mv)/unit_mv : 1e6'
.meas tran td_ps PARAM='td*1e12'
.end
