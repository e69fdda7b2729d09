* Lasmir delay unit noise and edge rate, for the delay line's jitter estimate
* A unit with its input tied to its first inverter's output sits at that inverter's trip
* point, and .noise integrates the noise there. A second unit, driven by a real edge, gives
* the slope of a tap at mid-supply. Their ratio is a jitter estimate, since .noise is not a
* periodic noise analysis.

* SUPPLIES
vdd vdd 0 {vdd}
vin ins 0 pulse(0 {vdd} 0.2n 60p 60p 2n 5n)

* SELF-BIASED UNIT
xbiased mid out outb vdd 0 delay_unit
rtie outb mid 1 noisy=0
vac mid_ac 0 0 ac 1
cac mid_ac mid 1f

* UNIT ON AN EDGE, LOADED BY A UNIT
xdrive ins in inb vdd 0 delay_unit
xunit in tap tapb vdd 0 delay_unit
xload tap next nextb vdd 0 delay_unit

.control
noise v(outb) vac dec 20 1e3 1e12
setplot noise2
let sigma_uv = onoise_total*1e6
set sigma_uv = $&sigma_uv
tran 1p 2n
let low = 0.4*v(vdd)[0]
let high = 0.6*v(vdd)[0]
set low = $&low
set high = $&high
meas tran t_low when v(tap)=$low rise=1
meas tran t_high when v(tap)=$high rise=1
let slope = (0.2*v(vdd)[0])/(t_high - t_low)
* two inverters a unit, each with the trip-point noise of the first
let jitter_unit_fs = sqrt(2)*$sigma_uv*1e-6/slope*1e15
let jitter_line_fs = sqrt(16)*jitter_unit_fs
echo "trip_noise_uv = $sigma_uv"
echo "jitter_unit_fs = $&jitter_unit_fs"
echo "jitter_line_fs = $&jitter_line_fs"
.endc
.end
