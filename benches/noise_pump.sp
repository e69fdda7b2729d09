* Lasmir stage 1 pump current noise, one side steered to the output
* Each copy of the pump drives its output into a noiseless 1 kOhm to VREF, so the output
* noise voltage over 1 kOhm is the steered side's current noise. The dump node sits at VREF,
* as V1F does.

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
iup_bias vdd ibu 10u
idn_bias vdd ibd 10u
vhigh high 0 {vdd}
vlow low 0 0

* UP SIDE ON
xup high low low high outu vref ibu vdd 0 charge_pump
vsenseu outu senseu 0 ac 0
rloadu senseu vref 1k noisy=0

* DN SIDE ON
xdn low high high low outd vref ibd vdd 0 charge_pump
vsensed outd sensed 0
rloadd sensed vref 1k noisy=0

.control
op
let up_ua = -i(vsenseu)*1e6
let dn_ua = i(vsensed)*1e6
echo "up_ua = $&up_ua"
echo "dn_ua = $&dn_ua"
noise v(outu) vsenseu dec 10 1e6 1e10
setplot noise1
* index 20 is 100 MHz, above the flicker corner and inside the pump's bandwidth; the
* spectrum is in V per root hertz
let up_pa = onoise_spectrum[20]/1000*1e12
setplot const
noise v(outd) vsenseu dec 10 1e6 1e10
setplot noise3
let dn_pa = onoise_spectrum[20]/1000*1e12
echo "up_noise_pa = $&noise1.up_pa"
echo "dn_noise_pa = $&dn_pa"
.endc
.end
