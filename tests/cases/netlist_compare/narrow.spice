* buffer with its second PMOS at half width
.subckt buffer IN OUT VDD VSS
XM1 MID IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XM2 MID IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XM3 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 m=1
XM4 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
Cw1 MID VSS 1f m=1
.ends
