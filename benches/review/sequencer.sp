* Sequencer phases and wake count
.include ../../spice/sequencer.sp
.param tref=24.39n tck={tref/4}

* SOURCES
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 0 50p 50p {tck/2-50p} {tck})
vref refs 0 pulse(0 {vdd} 0 50p 50p {tref/2-50p} {tref})
ven ens 0 pwl(0 0 5n 0 5.05n {vdd})
rclk clks clk4 200
rref refs ref 200
ren ens enable 200

* DUT
xseq enable clk4 ref en enb lref l2 selp2 rst1 rst2 frst cmp1 cmp2 samp xfer oclk hold vdd 0 sequencer
.save v(lref) v(l2) v(selp2) v(rst1) v(rst2) v(frst) v(cmp1) v(cmp2) v(samp) v(xfer) v(oclk) v(hold) v(ref) v(clk4)
c1 lref 0 20f
c2 l2 0 20f
c3 selp2 0 100f
c4 rst1 0 10f
c5 rst2 0 10f
c6 frst 0 100f
c7 cmp1 0 10f
c8 cmp2 0 10f
c9 samp 0 10f
c10 xfer 0 10f
c11 oclk 0 10f
c12 hold 0 10f

.tran 20p {20*tref} 0 50p
.param t0={18*tref}
.meas tran hold_fall when v(hold)={vdd/2} fall=1
.meas tran hold_fall_ns param='hold_fall*1e9'
.meas tran lref_fall when v(lref)={vdd/2} fall=1 from={t0}
.meas tran lref_rise when v(lref)={vdd/2} rise=1 from={t0}
.meas tran l2_rise when v(l2)={vdd/2} rise=1 from={t0}
.meas tran l2_fall when v(l2)={vdd/2} fall=1 from={t0}
.meas tran selp2_rise when v(selp2)={vdd/2} rise=1 from={t0}
.meas tran selp2_fall when v(selp2)={vdd/2} fall=1 from={t0}
.meas tran rst1_rise1 when v(rst1)={vdd/2} rise=1 from={t0}
.meas tran rst1_fall1 when v(rst1)={vdd/2} fall=1 from={t0}
.meas tran rst1_rise2 when v(rst1)={vdd/2} rise=2 from={t0}
.meas tran rst1_fall2 when v(rst1)={vdd/2} fall=2 from={t0}
.meas tran rst2_fall when v(rst2)={vdd/2} fall=1 from={t0}
.meas tran rst2_rise when v(rst2)={vdd/2} rise=1 from={t0}
.meas tran frst_rise when v(frst)={vdd/2} rise=1 from={t0}
.meas tran frst_fall when v(frst)={vdd/2} fall=1 from={t0}
.meas tran cmp1_rise when v(cmp1)={vdd/2} rise=1 from={t0}
.meas tran cmp1_fall when v(cmp1)={vdd/2} fall=1 from={t0}
.meas tran cmp2_rise when v(cmp2)={vdd/2} rise=1 from={t0}
.meas tran cmp2_fall when v(cmp2)={vdd/2} fall=1 from={t0}
.meas tran xfer_rise when v(xfer)={vdd/2} rise=1 from={t0}
.meas tran xfer_fall when v(xfer)={vdd/2} fall=1 from={t0}
.meas tran samp_rise when v(samp)={vdd/2} rise=1 from={t0}
.meas tran samp_fall when v(samp)={vdd/2} fall=1 from={t0}
.meas tran oclk_rise when v(oclk)={vdd/2} rise=1 from={t0}
.end
