* Stage 1 bench supplies, drivers and references

* SUPPLIES
VDD VDD 0 {vdd}
VSS VSS 0 0

* DRIVERS
.subckt bench_inverter IN OUT VDD VSS
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* BIAS
* Each W 8 mirror device on IBD gives 10 uA, the bias block's current.
IREF IBD 0 20u
XMD IBD IBD VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
VREFS VREFS 0 {vdd/2}
RREF VREFS VREF 37.5k
CREF VREF 0 2p
VREFLS VREFLS 0 {0.48*vdd}
RREFL VREFLS VREFL 37.5k
CREFL VREFL 0 0.5p
VREFHS VREFHS 0 {0.52*vdd}
RREFH VREFHS VREFH 37.5k
CREFH VREFH 0 0.5p
