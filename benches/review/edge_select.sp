* edge select with the delay line and sampler flops
.include $ROOT/spice/delay_line.sp

.param tfb=800p
.param selp2=0 d1=0

* SOURCE DRIVERS
.subckt bench_driver IN OUT VDD VSS
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_driver

* DETECTOR INPUT LOAD
.subckt bench_pfd_load IN VDD VSS
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CwOUT OUT VSS 2f
.ends bench_pfd_load

* SUPPLY AND SOURCES
Vdd vdd 0 {vdd}
Vref refb 0 pulse({vdd} 0 1n 50p 50p 12n 24.39n)
Vfb fbb 0 pulse({vdd} 0 {1n+tfb} 50p 50p 12n 24.39n)
Vfrst frstb 0 pulse(0 {vdd} 0.6n 50p 50p 20n 24.39n)
Xdref refb ref vdd 0 bench_driver
Xdfb fbb fb vdd 0 bench_driver
Xdfrst frstb frst vdd 0 bench_driver
Vlref lrefs 0 {vdd}
Vl2 l2s 0 0
Ven ens 0 {vdd}
Vselp2 selp2s 0 {selp2*vdd}
Vsel7 sel7s 0 {(d1 == -1)*vdd}
Vsel8 sel8s 0 {(d1 == 0)*vdd}
Vsel9 sel9s 0 {(d1 == 1)*vdd}
Vsel10 sel10s 0 {(d1 == 2)*vdd}
Rlref lrefs lref 1k
Rl2 l2s l2 1k
Ren ens en 1k
Rselp2 selp2s selp2 1k
Rsel7 sel7s sel7 1k
Rsel8 sel8s sel8 1k
Rsel9 sel9s sel9 1k
Rsel10 sel10s sel10 1k

* DELAY LINE
Xline ref lref l2 fb en rin ro fbi t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18
+ t19 t20 t21 t22 t23 t24 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16
+ p8 p9 vdd 0 delay_line

* SAMPLER FLOPS
Xflop1 fbi t1 tb1 frst q1 qb1 vdd 0 sa_flop
Xflop2 fbi t2 tb2 frst q2 qb2 vdd 0 sa_flop
Xflop3 fbi t3 tb3 frst q3 qb3 vdd 0 sa_flop
Xflop4 fbi t4 tb4 frst q4 qb4 vdd 0 sa_flop
Xflop5 fbi t5 tb5 frst q5 qb5 vdd 0 sa_flop
Xflop6 fbi t6 tb6 frst q6 qb6 vdd 0 sa_flop
Xflop7 fbi t7 tb7 frst q7 qb7 vdd 0 sa_flop
Xflop8 fbi t8 tb8 frst q8 qb8 vdd 0 sa_flop
Xflop9 fbi t9 tb9 frst q9 qb9 vdd 0 sa_flop
Xflop10 fbi t10 tb10 frst q10 qb10 vdd 0 sa_flop
Xflop11 fbi t11 tb11 frst q11 qb11 vdd 0 sa_flop
Xflop12 fbi t12 tb12 frst q12 qb12 vdd 0 sa_flop
Xflop13 fbi t13 tb13 frst q13 qb13 vdd 0 sa_flop
Xflop14 fbi t14 tb14 frst q14 qb14 vdd 0 sa_flop
Xflop15 fbi t15 tb15 frst q15 qb15 vdd 0 sa_flop
Xflop16 fbi t16 tb16 frst q16 qb16 vdd 0 sa_flop

* EDGE SELECT
Xsel t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 q1 q2 q3 q4 q5 q6 q7 q8 q9
+ q10 q11 q12 q13 q14 q15 q16 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16
+ fbi selp2 sel7 sel8 sel9 sel10 ro rin a b vdd 0 edge_select
Xla a vdd 0 bench_pfd_load
Xlb b vdd 0 bench_pfd_load

* ROUTES
Cwq1 q1 0 4f
Cwqb1 qb1 0 4f
Cwq2 q2 0 4f
Cwqb2 qb2 0 4f
Cwq3 q3 0 4f
Cwqb3 qb3 0 4f
Cwq4 q4 0 4f
Cwqb4 qb4 0 4f
Cwq5 q5 0 4f
Cwqb5 qb5 0 4f
Cwq6 q6 0 4f
Cwqb6 qb6 0 4f
Cwq7 q7 0 4f
Cwqb7 qb7 0 4f
Cwq8 q8 0 4f
Cwqb8 qb8 0 4f
Cwq9 q9 0 4f
Cwqb9 qb9 0 4f
Cwq10 q10 0 4f
Cwqb10 qb10 0 4f
Cwq11 q11 0 4f
Cwqb11 qb11 0 4f
Cwq12 q12 0 4f
Cwqb12 qb12 0 4f
Cwq13 q13 0 4f
Cwqb13 qb13 0 4f
Cwq14 q14 0 4f
Cwqb14 qb14 0 4f
Cwq15 q15 0 4f
Cwqb15 qb15 0 4f
Cwq16 q16 0 4f
Cwqb16 qb16 0 4f
Cwfrst frst 0 20f

* RUN
.save v(xline.lin) v(fbi) v(a) v(b) v(rin) v(ro) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8)
+ v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22)
+ v(t23) v(t24) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13)
+ v(q14) v(q15) v(q16) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10)
+ v(qb11) v(qb12) v(qb13) v(qb14) v(qb15) v(qb16) v(xsel.en0) v(xsel.en1) v(xsel.en2) v(xsel.en3)
+ v(xsel.en4) v(xsel.en5) v(xsel.en6) v(xsel.en7) v(xsel.en8) v(xsel.en9) v(xsel.en10) v(xsel.en11)
+ v(xsel.en12) v(xsel.en13) v(xsel.en14) v(xsel.en15) v(xsel.en16)
.meas tran fbi_time when v(fbi)={vdd/2} rise=1
.meas tran a_time when v(a)={vdd/2} rise=1
.meas tran b_time when v(b)={vdd/2} rise=1
.meas tran interval_ps param='(b_time-a_time)*1e12'
* Path A's shared node has only its keeper while no gate is selected, so it starts high.
.ic v(xsel.x)={vdd}
.control
tran 1p 5.5n 0 5p
wrdata edge_select.txt v(xline.lin) v(fbi) v(a) v(b) v(rin) v(ro) v(t1) v(t2) v(t3) v(t4) v(t5)
+ v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19)
+ v(t20) v(t21) v(t22) v(t23) v(t24) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10)
+ v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8)
+ v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14) v(qb15) v(qb16) v(xsel.en0) v(xsel.en1) v(xsel.en2)
+ v(xsel.en3) v(xsel.en4) v(xsel.en5) v(xsel.en6) v(xsel.en7) v(xsel.en8) v(xsel.en9) v(xsel.en10)
+ v(xsel.en11) v(xsel.en12) v(xsel.en13) v(xsel.en14) v(xsel.en15) v(xsel.en16)
.endc
.end
