* sampler flop aperture against the crossing of its tap with the complement
.include $ROOT/spice/delay_line.sp

* FB TIMING
* FB leaves its source at 1 ns + tfb. The control section places it on the crossing of tap 8
* with its complement and refines it by bisection. tfb is a sum of four terms, because
* alterparam takes a value with six digits and the search needs the edge to 1e-20 s.
.param fb0=3n fb1=0 fb2=0 fb3=0
.param tfb={fb0+fb1+fb2+fb3}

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
Vselp2 selp2s 0 0
Vsel7 sel7s 0 0
Vsel8 sel8s 0 {vdd}
Vsel9 sel9s 0 0
Vsel10 sel10s 0 0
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

* Path A's shared node has only its keeper while no gate is selected, so it starts high.
.ic v(xsel.x)={vdd}

.control
save v(ref) v(fbi) v(t8) v(tb8) v(t16) v(xflop8.o1) v(xflop8.o2)

* STATE
* The search state lives in the constants plot, which outlasts every run and reset.
setplot const
let tap = 0
let buffer = 0
let start = 0
let fb0 = 0
let lo = 0
let hi = 0
let mid = 0
let window = 0
let step = 0

* TAP 8 AND FB BUFFER
tran 1p 5n 0 5p
let half = 0.5*vecmax(v(ref))
set half = "$&half"
let cross8 = v(t8) - v(tb8)
meas tran probe_cross8 when cross8=0 rise=1
meas tran probe_t8 when v(t8)=$half rise=1
meas tran probe_t16 when v(t16)=$half rise=1
meas tran probe_fbi when v(fbi)=$half rise=1
let tap = (probe_t16 - probe_t8)/8
let buffer = probe_fbi - 4e-9
let start = probe_cross8 - buffer - 1e-9
let fb0 = $&start
let lo = -0.5*tap
let hi = 0.5*tap
let window = 1e-9 + fb0 + buffer + 8*tap
destroy all

* BISECTION ON FLOP 8
* FBI at mid after the crossing of T8 with TB8; the latch pair's sign at the end of the
* window tells which way flop 8 fell. Eight steps leave a bracket of 1/256 tap, 0.6 ps at ss.
repeat 8
  let mid = (lo + hi)/2
  let fb1 = $&mid
  let rest1 = mid - fb1
  let fb2 = $&rest1
  alterparam fb0 = $&fb0
  alterparam fb1 = $&fb1
  alterparam fb2 = $&fb2
  reset
  tran 1p $&window 0 5p
  let last = length(time) - 1
  let split = v(xflop8.o1)[last] - v(xflop8.o2)[last]
  if split < 0
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
  destroy all
end
if hi eq 0.5*tap
  echo "error: flop 8 read every FB in the bracket as not crossed"
end
if lo eq -0.5*tap
  echo "error: flop 8 read every FB in the bracket as crossed"
end
let aperture_ps = (lo + hi)/2*1e12
let aperture_taps = (lo + hi)/2/tap
let tap_ps = tap*1e12
echo "tap_delay_ps = $&tap_ps"
echo "aperture_ps = $&aperture_ps"
echo "aperture_taps = $&aperture_taps"
.endc
.end
