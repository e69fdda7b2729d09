* Lasmir residual gain against the unit at k = 8
.include ../spice/delay_line.sp
.include ../spice/stage1.sp

* TIMING
* The run starts in P3, 5 ns before the first REF edge. The phases come from the bench with the
* sequencer's timing and its delay of tseq after CLK4. The selects change at tsel, where
* comparator 1's outputs would, and the P2 pair of cycle n takes the B leg of D1 in pattern n.
.param tref=24.39n tedge=60p tstart=5n tseq=0.6n tsel=7.2n
* FB source delays after REF for residuals of 0.2 and 0.8 tap. The control section sets them from
* taps 8 and 9 and the FB buffer of the same sample; the probe value only clocks the flops late.
.param fbprobe=4n fblo=fbprobe fbhi=fbprobe

* SUPPLIES AND DRIVERS
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
.subckt bench_driver in out vbench
rs in a 100
xn1 b a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 b a vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 out b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 out b vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* PHASES
vrefs refs 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tref/2-tedge} {tref})
vlrefs lrefs 0 pulse({vdd} 0 {tstart+9.15n+tseq} {tedge} {tedge} {12.2n-tedge} {tref})
vselp2s selp2s 0 pulse(0 {vdd} {tstart+9.15n+tseq} {tedge} {tedge} {12.2n-tedge} {tref})
vl2s l2s 0 pulse(0 {vdd} {tstart+12.2n+tseq} {tedge} {tedge} {3.05n-tedge} {tref})
vcmp1s cmp1s 0 pulse(0 {vdd} {tstart+6.1n+tseq} {tedge} {tedge} {6.1n-tedge} {tref})
vfrsts frsts 0 pulse({vdd} 0 {tstart-3.04n+tseq} {tedge} {tedge} {tref-3.05n-tedge} {tref})
* RST1 is high from 6.1 to 12.2 ns and with FRST, so two sources in series add the windows.
vrst1as rst1s rst1a pulse(0 {vdd} {tstart+6.1n+tseq} {tedge} {tedge} {6.1n-tedge} {tref})
vrst1bs rst1a 0 pulse({vdd} 0 {tstart-3.04n+tseq} {tedge} {tedge} {tref-3.05n-tedge} {tref})
vens ens 0 {vdd}
venbs enbs 0 0
vholds holds 0 0

* RESIDUAL AND D1 PATTERN
* After one warm-up cycle, residuals of 0.2 (L) and 0.8 (H) tap in the order HLLHLHLHHL, and
* D1 = 1010210021. Every D1 value meets both residuals equally often, so each cycle's step
* separates into a residual part and a D1 part. The two D1 = 2 cycles take back about the
* offset c that every P0 pair adds, so V1 stays within a few units of VREF for c from 0.15
* to 0.7 unit. The first comparator decision after the operating point kicks V1 by about
* 0.1 unit more than later ones, so the warm-up cycle is not measured.
vfbs fbs 0 pwl(0 0
+ {tstart+0*tref+fbhi} 0 {tstart+0*tref+fbhi+tedge} {vdd} {tstart+0*tref+fbhi+tref/2} {vdd} {tstart+0*tref+fbhi+tref/2+tedge} 0
+ {tstart+1*tref+fbhi} 0 {tstart+1*tref+fbhi+tedge} {vdd} {tstart+1*tref+fbhi+tref/2} {vdd} {tstart+1*tref+fbhi+tref/2+tedge} 0
+ {tstart+2*tref+fblo} 0 {tstart+2*tref+fblo+tedge} {vdd} {tstart+2*tref+fblo+tref/2} {vdd} {tstart+2*tref+fblo+tref/2+tedge} 0
+ {tstart+3*tref+fblo} 0 {tstart+3*tref+fblo+tedge} {vdd} {tstart+3*tref+fblo+tref/2} {vdd} {tstart+3*tref+fblo+tref/2+tedge} 0
+ {tstart+4*tref+fbhi} 0 {tstart+4*tref+fbhi+tedge} {vdd} {tstart+4*tref+fbhi+tref/2} {vdd} {tstart+4*tref+fbhi+tref/2+tedge} 0
+ {tstart+5*tref+fblo} 0 {tstart+5*tref+fblo+tedge} {vdd} {tstart+5*tref+fblo+tref/2} {vdd} {tstart+5*tref+fblo+tref/2+tedge} 0
+ {tstart+6*tref+fbhi} 0 {tstart+6*tref+fbhi+tedge} {vdd} {tstart+6*tref+fbhi+tref/2} {vdd} {tstart+6*tref+fbhi+tref/2+tedge} 0
+ {tstart+7*tref+fblo} 0 {tstart+7*tref+fblo+tedge} {vdd} {tstart+7*tref+fblo+tref/2} {vdd} {tstart+7*tref+fblo+tref/2+tedge} 0
+ {tstart+8*tref+fbhi} 0 {tstart+8*tref+fbhi+tedge} {vdd} {tstart+8*tref+fbhi+tref/2} {vdd} {tstart+8*tref+fbhi+tref/2+tedge} 0
+ {tstart+9*tref+fbhi} 0 {tstart+9*tref+fbhi+tedge} {vdd} {tstart+9*tref+fbhi+tref/2} {vdd} {tstart+9*tref+fbhi+tref/2+tedge} 0
+ {tstart+10*tref+fblo} 0 {tstart+10*tref+fblo+tedge} {vdd} {tstart+10*tref+fblo+tref/2} {vdd} {tstart+10*tref+fblo+tref/2+tedge} 0)
vsel7s sel7s 0 pwl(0 0)
vsel8s sel8s 0 pwl(0 {vdd}
+ {tstart+0*tref+tsel} {vdd} {tstart+0*tref+tsel+tedge} 0
+ {tstart+2*tref+tsel} 0 {tstart+2*tref+tsel+tedge} {vdd}
+ {tstart+3*tref+tsel} {vdd} {tstart+3*tref+tsel+tedge} 0
+ {tstart+4*tref+tsel} 0 {tstart+4*tref+tsel+tedge} {vdd}
+ {tstart+5*tref+tsel} {vdd} {tstart+5*tref+tsel+tedge} 0
+ {tstart+7*tref+tsel} 0 {tstart+7*tref+tsel+tedge} {vdd}
+ {tstart+9*tref+tsel} {vdd} {tstart+9*tref+tsel+tedge} 0)
vsel9s sel9s 0 pwl(0 0
+ {tstart+0*tref+tsel} 0 {tstart+0*tref+tsel+tedge} {vdd}
+ {tstart+2*tref+tsel} {vdd} {tstart+2*tref+tsel+tedge} 0
+ {tstart+3*tref+tsel} 0 {tstart+3*tref+tsel+tedge} {vdd}
+ {tstart+4*tref+tsel} {vdd} {tstart+4*tref+tsel+tedge} 0
+ {tstart+6*tref+tsel} 0 {tstart+6*tref+tsel+tedge} {vdd}
+ {tstart+7*tref+tsel} {vdd} {tstart+7*tref+tsel+tedge} 0
+ {tstart+10*tref+tsel} 0 {tstart+10*tref+tsel+tedge} {vdd})
vsel10s sel10s 0 pwl(0 0
+ {tstart+5*tref+tsel} 0 {tstart+5*tref+tsel+tedge} {vdd}
+ {tstart+6*tref+tsel} {vdd} {tstart+6*tref+tsel+tedge} 0
+ {tstart+9*tref+tsel} 0 {tstart+9*tref+tsel+tedge} {vdd}
+ {tstart+10*tref+tsel} {vdd} {tstart+10*tref+tsel+tedge} 0)

xdref refs ref vbench bench_driver
xdfb fbs fb vbench bench_driver
xdlref lrefs lref vbench bench_driver
xdselp2 selp2s selp2 vbench bench_driver
xdl2 l2s l2 vbench bench_driver
xdcmp1 cmp1s cmp1 vbench bench_driver
xdfrst frsts frst vbench bench_driver
xdrst1 rst1s rst1 vbench bench_driver
xden ens en vbench bench_driver
xdenb enbs enb vbench bench_driver
xdhold holds hold vbench bench_driver
xdsel7 sel7s sel7 vbench bench_driver
xdsel8 sel8s sel8 vbench bench_driver
xdsel9 sel9s sel9 vbench bench_driver
xdsel10 sel10s sel10 vbench bench_driver
ibias vbench ibias 10u

* LINE, FLOPS, EDGE SELECT
* Only flops 8 and 9 decide at k = 8. The other taps carry a flop's input load and the
* other gates see the levels that their flops hold at k = 8.
xline ref lref l2 fb en rin ro fbi t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 p8 p9 vdd 0 delay_line
xflop8 fbi t8 tb8 frst q8 qb8 vdd 0 sa_flop
xflop9 fbi t9 tb9 frst q9 qb9 vdd 0 sa_flop
xload1 t1 tb1 vdd 0 delay_line_flop_load
xload2 t2 tb2 vdd 0 delay_line_flop_load
xload3 t3 tb3 vdd 0 delay_line_flop_load
xload4 t4 tb4 vdd 0 delay_line_flop_load
xload5 t5 tb5 vdd 0 delay_line_flop_load
xload6 t6 tb6 vdd 0 delay_line_flop_load
xload7 t7 tb7 vdd 0 delay_line_flop_load
xload10 t10 tb10 vdd 0 delay_line_flop_load
xload11 t11 tb11 vdd 0 delay_line_flop_load
xload12 t12 tb12 vdd 0 delay_line_flop_load
xload13 t13 tb13 vdd 0 delay_line_flop_load
xload14 t14 tb14 vdd 0 delay_line_flop_load
xload15 t15 tb15 vdd 0 delay_line_flop_load
xload16 t16 tb16 vdd 0 delay_line_flop_load
xselect t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ vdd vdd vdd vdd vdd vdd vdd q8 q9 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 qb8 qb9 vdd vdd vdd vdd vdd vdd vdd
+ fbi selp2 sel7 sel8 sel9 sel10 ro rin a b vdd 0 edge_select
cp8 p8 0 2f
cp9 p9 0 2f

* STAGE 1 AND ITS BIAS
xbias ibias en enb vref vrefl vrefh ib1 ib2 ib3 ib4 ib5 vdd 0 bias
xstage1 a b rst1 selp2 cmp1 hold vref vrefl vrefh ib1 ib2 v1 v1f d1sel7 d1sel8 d1sel9 d1sel10 vdd 0 stage1
* stage 1's own selects drive copies of the edge select's select inputs
xdecode7 d1sel7 selp2 vdd 0 gain_select_load
xdecode8 d1sel8 selp2 vdd 0 gain_select_load
xdecode9 d1sel9 selp2 vdd 0 gain_select_load
xdecode10 d1sel10 selp2 vdd 0 gain_select_load
.subckt gain_select_load sel selp2 vdd vss
xmp rb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn rm sel vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmps rb selp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmns rb selp2 rm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
* stage 2's sampling switch and Cs as the follower's load in P3
xsw v1f frst cs vdd 0 gain_sample_load
.subckt gain_sample_load in samp cs vdd vss
xinvp sampb samp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn sampb samp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtn in samp cs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp in sampb cs vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs cs vss sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=1
.ends
* loads of the stage 2 inputs on the bias
xl3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SIMULATOR
* V1 integrates every solver error. At reltol 1e-3 with bypass the cycle steps scattered by
* 0.6 to 1 mV about the fit, at 1e-4 without bypass by 0.06 mV, a 300th of the unit.
.options reltol=1e-4 bypass=0 rshunt=1e12
.ic v(v1)={vdd/2} v(xselect.x)={vdd}

.control
* TAP 8 AND FB BUFFER
* One launch with FB late gives the crossings of taps 8 and 9 with their complements, where
* flops 8 and 9 decide, and the delay from the FB source to FBI. The FB delays for residuals of
* 0.2 and 0.8 tap follow from them. At ss flop 8 decides about 0.1 tap after tap 8 crosses
* its complement, so a residual of 0.1 tap could read k = 7.
save v(refs) v(fbs) v(fbi) v(t8) v(tb8) v(t9) v(tb9) v(v1f)
tran 20p 10n
let half = 0.5*vecmax(v(refs))
set half = $&half
let cross8 = v(t8) - v(tb8)
let cross9 = v(t9) - v(tb9)
meas tran probe_ref when v(refs)=$half rise=1
meas tran probe_t8 when cross8=0 rise=1
meas tran probe_t9 when cross9=0 rise=1
meas tran probe_fbs when v(fbs)=$half rise=1
meas tran probe_fbi when v(fbi)=$half rise=1
meas tran probe_v1f find v(v1f) at=0
let buffer = probe_fbi - probe_fbs
let fb_low = probe_t8 + 0.2*(probe_t9 - probe_t8) - buffer - probe_ref
let fb_high = probe_t8 + 0.8*(probe_t9 - probe_t8) - buffer - probe_ref
echo "fb_low = $&fb_low"
echo "fb_high = $&fb_high"

* RECORD
* alterparam and reset keep the sample's mismatch draw, so the record runs on the probed taps.
* The post script checks it on the follower's offset and the FB buffer.
alterparam fblo = $&fb_low
alterparam fbhi = $&fb_high
reset
save v(refs) v(fbs) v(fbi) v(t8) v(tb8) v(t9) v(tb9) v(v1) v(v1f) v(q8) v(qb9) v(sel7) v(sel8) v(sel9) v(sel10)
tran 20p 274n
set wr_singlescale
set wr_vecnames
wrdata gain_record.txt v(refs) v(fbs) v(fbi) v(t8) v(tb8) v(t9) v(tb9) v(v1) v(v1f) v(q8) v(qb9) v(sel7) v(sel8) v(sel9) v(sel10)
.endc
.end
