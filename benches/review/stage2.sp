Stage 2 block bench at 41 MHz
.include ../../spice/stage2.sp
.param tref=24.4n unit=24m

* SUPPLIES
VDD VDD 0 {vdd}
VSS VSS 0 0

* DRIVERS
.subckt bench_buffer IN OUT VDD VSS
XM1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2 MID IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* PHASES
* HOLD opens in the quiet window before the second REF edge, so cycle 0 only
* sets Cf and the first D2.
VSAMP SAMPS 0 PULSE(0 {vdd} 18.4n 80p 80p 2.87n {tref})
VXFER XFERS 0 PULSE(0 {vdd} 12.2n 80p 80p 5.94n {tref})
VRST2 RST2S 0 PULSE({vdd} 0 12.2n 80p 80p 6.02n {tref})
VCMP2 CMP2S 0 PULSE(0 {vdd} 21.35n 80p 80p 12.12n {tref})
VHOLD HOLDS 0 PWL(0 {vdd} 22.4n {vdd} 22.48n 0)
XB1 SAMPS SAMP VDD VSS bench_buffer
XB2 XFERS XFER VDD VSS bench_buffer
XB3 RST2S RST2 VDD VSS bench_buffer
XB4 CMP2S CMP2 VDD VSS bench_buffer
XB5 HOLDS HOLD VDD VSS bench_buffer

* TAPS
* T8 pulses twice a cycle, after the REF launch and the L2 launch, eight taps in.
VT8 T8S 0 PWL(0 0 0.8n 0 0.88n {vdd} 9.95n {vdd} 10.03n 0 13n 0 13.08n {vdd} 16.05n {vdd} 16.13n 0 24.4n 0) r=0
XB6 T8S T8 VDD VSS bench_buffer
XTAP T8 T9 T9B VDD VSS delay_unit

* BIAS
IREF PD 0 10u
XM1 PD PD VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM2 IBIAS PD VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
REN VDD EN 1k
RENB VSS ENB 1k
XBIAS IBIAS EN ENB VREF VREFL VREFH IB1 IB2 IB3 IB4 IB5 VDD VSS bias
XM3 IB1 IB1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 IB2 IB2 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FOLLOWER OUTPUT
* V1F sits half a unit below VREF in cycles 0 to 4 and at VREF in cycles 5 to 9.
VPAT PAT 0 PWL(0 1 124n 1 124.1n 0)
BV1F V1FS 0 V = v(VREF) - 0.5*{unit}*v(PAT)
RV1F V1FS V1F 2k

* STAGE 2 AND LOAD
XS2 V1F T8 T9 RST2 SAMP XFER CMP2 HOLD VREF IB3 IB4 IB5 V2 D2 D2B VDD VSS stage2
XM5 D2Y D2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM6 D2Y D2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.save v(V2) v(VREF) v(D2) v(XS2.TOP) v(T8) v(T9) v(VDD)
.tran 20p {11*tref} 0 20p

.control
run

* BENCH TAP
* Pump 2's pair is one tap of this bench's own delay unit, so its step scales with this delay.
let half = 0.5*v(VDD)[0]
set half = $&half
meas tran t8_cross when v(T8)=$half rise=1
meas tran t9_cross when v(T9)=$half rise=1
let tap_ps = (t9_cross - t8_cross)*1e12
set tap_ps = $&tap_ps

linearize v(V2) v(VREF) v(D2) v(XS2.TOP)

* PER CYCLE
* Cycle n samples V1F at 21.3 ns of cycle n - 1, takes D2 from the end of that
* cycle, and is read from 12.1 ns (before XFER) to 21.3 ns (before CMP2).
let sampled = vector(10)
let change = vector(10)
let used = vector(10)
let decided = vector(10)
let level = vector(10)
let k = 0
echo "cycle  V1F-VREF  expected XFER step  P2 change of V2-VREF  D2 used  V2-VREF at CMP2  D2 (mV)"
repeat 10
  let sample_index = floor((k*24.4e-9 + 21.3e-9)/20e-12)
  let used_index = floor((k*24.4e-9 + 23.5e-9)/20e-12)
  let start_index = floor(((k + 1)*24.4e-9 + 12.1e-9)/20e-12)
  let end_index = floor(((k + 1)*24.4e-9 + 21.3e-9)/20e-12)
  let decided_index = floor(((k + 1)*24.4e-9 + 23.5e-9)/20e-12)
  let sampled[k] = (v(XS2.TOP)[sample_index] - v(VREF)[sample_index])*1e3
  let change[k] = (v(V2)[end_index] - v(VREF)[end_index] - v(V2)[start_index] + v(VREF)[start_index])*1e3
  let used[k] = v(D2)[used_index] gt 0.9
  let decided[k] = v(D2)[decided_index] gt 0.9
  let level[k] = (v(V2)[end_index] - v(VREF)[end_index])*1e3
  let cycle = k + 1
  let expected = -0.5*sampled[k]
  let column1 = sampled[k]
  let column3 = change[k]
  let column4 = used[k]
  let column5 = level[k]
  let column6 = decided[k]
  echo "$&cycle  $&column1  $&expected  $&column3  $&column4  $&column5  $&column6"
  let k = k + 1
end

* PUMP STEPS FROM THE CYCLES WITH V1F AT VREF
let down_sum = 0
let down_cycles = 0
let up_sum = 0
let up_cycles = 0
let k = 0
repeat 10
  if abs(sampled[k]) lt 3
    if used[k]
      let down_sum = down_sum + change[k]
      let down_cycles = down_cycles + 1
    else
      let up_sum = up_sum + change[k]
      let up_cycles = up_cycles + 1
    end
  end
  let k = k + 1
end
let step_down_mv = down_sum/max(down_cycles, 1)
let step_up_mv = up_sum/max(up_cycles, 1)
let unit_mv = (step_up_mv - step_down_mv)/2
let constant_mv = (step_up_mv + step_down_mv)/2

* TRANSFER STEPS FROM THE OTHER CYCLES
let transfer_sum = 0
let sampled_sum = 0
let k = 0
repeat 10
  if abs(sampled[k]) gt 3
    if used[k]
      let transfer_sum = transfer_sum + change[k] - step_down_mv
    else
      let transfer_sum = transfer_sum + change[k] - step_up_mv
    end
    let sampled_sum = sampled_sum + sampled[k]
  end
  let k = k + 1
end
let xfer_ratio = -transfer_sum/sampled_sum

* DECISIONS
let d2_errors = 0
let k = 0
repeat 10
  if decided[k] ne (level[k] gt 0)
    let d2_errors = d2_errors + 1
  end
  let k = k + 1
end
print unit_mv constant_mv step_down_mv step_up_mv xfer_ratio d2_errors down_cycles up_cycles
echo "tap_ps = $tap_ps"
.endc
.end
