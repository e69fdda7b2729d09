* Converter bench harness

.include ../spice/lasmir_tdc.sp
.include ../spice/sequencer.sp
.include ../spice/delay_line.sp
.include ../spice/stage1.sp
.include ../spice/stage2.sp

* SIMULATOR
* Reltol sets the tolerance on V1, where a unit is 21 to 39 mV: 1e-3 allows about 1 mV,
* and its steps match a reference at 1e-4 without bypass (doc/convergence.md). The
* output path's XSPICE devices force trtol to 1. rshunt gives the integrator and latch
* nodes a DC path of 1 TOhm, without which the operating point took minutes or failed;
* it leaks 1 pA from C1, against a droop limit of 7 nA.
.options klu bypass=1 reltol=1e-3 abstol=1e-10 vntol=1e-5 rshunt=1e12
* Path A's shared node in the edge select has only its keeper while no gate is selected.
.nodeset v(xdut.xselect.x)={vdd}

* TIMING
.param tref=24.39n tck={tref/4} tedge=60p
.param tskew=0 fbdelay=800p
* The run starts in P3, 5 ns before the first REF edge, with REF low and CLK4 high.
.param tstart=5n

* SUPPLIES
* The drivers have a supply of their own, so only the macro's current flows in vdd.
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* DRIVERS
* 100 ohm source impedance and a kit inverter pair give real edges at the pins.
.subckt bench_driver in out vbench
rs in a 100
xn1 b a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 b a vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 out b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 out b vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

vrefs refs 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tref/2-tedge} {tref})
vclks clks 0 pulse({vdd} 0 {tstart-tck/2+tskew} {tedge} {tedge} {tck/2-tedge} {tck})
vfbs fbs 0 pulse(0 {vdd} {tstart+fbdelay} {tedge} {tedge} {tref/2-tedge} {tref})
xdref refs ref vbench bench_driver
xdclk clks clk4 vbench bench_driver
xdfb fbs fb vbench bench_driver
xden ens enable vbench bench_driver
ibias vbench ibias 10u

* MACRO
xdut vdd 0 ref fb clk4 enable ibias dout5 dout4 dout3 dout2 dout1 dout0 valid lasmir_tdc
cl5 dout5 0 20f
cl4 dout4 0 20f
cl3 dout3 0 20f
cl2 dout2 0 20f
cl1 dout1 0 20f
cl0 dout0 0 20f
clv valid 0 20f
