* Lasmir sampled noise on Cs, follower and switch in the sampling phase
* The follower copies VREF onto Cs through the lone NMOS sampling switch, as in P3. The noise
* on Cs integrated over frequency (onoise_total, in volts) is what Cs holds when the switch
* opens, flicker included.

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vin in 0 {vdd/2} ac 1
ib_bias vdd ib 10u

* FOLLOWER, SWITCH AND CS
xfollow in v1f ib vdd 0 ota_follower
xswitch top vdd v1f 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcs top in sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1 m=1

* BIAS FOR VT
ibias vdd ibias 10u
vens ens 0 {vdd}
xbias ibias ens 0 vref vrefl vrefh ib1 ib2 ib3 ib4 ib5 vdd 0 bias
xl1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
op
let follower_offset_mv = (v(v1f) - v(in))*1e3
let vt_mv = (v(vrefh) - v(vref))*1e3
echo "follower_offset_mv = $&follower_offset_mv"
echo "vt_mv = $&vt_mv"
noise v(top) vin dec 20 1e3 1e11
setplot noise2
let sampled_uv = onoise_total*1e6
echo "sampled_noise_uv = $&sampled_uv"
.endc
.end
