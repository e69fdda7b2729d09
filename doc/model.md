# Real-number model

model/lasmir_model.sv models the analog blocks one conversion at a time, at each REF edge, and model/model_tb.sv clocks it with the output path (rtl/lasmir_out.sv) as the sequencer does: REF at 0, OCLK at 12.2 ns. The in-band rows (inband_error, inband_error_stretch) are judged on it, and the transfer bench compares its mean codes with the transistors' (model_agreement). It runs 65,736 cycles in Icarus in about ten seconds.

## Equations

Voltages are taken from VREF, in mV. Cycle n runs as follows.

- P0: the line's tap k crosses at t_k, the sum of k tap delays of tap_ps each, with a seeded spread tap_sigma. A flop reads tap k as crossed when FB comes later than t_k + aperture_ps, and the coarse code k is the last tap crossed. The P0 pair lasts r = FB - t_k - (t_{k+8} - t_k - t_replica), so the segment against the replica adds to the residual, and V1 += U1 ((1 + gain_error) r / tap_ps + c) + n1.
- P1: L = V1 > -VT + offset_L, M = V1 > offset_M, H = V1 > VT + offset_H. D1 is decoded M first, as stage 1's NOR gates do: M and H give 2, M alone 1, L alone 0, none -1, and a bubble reads as the outer comparator on M's side.
- P2: the pair of tap 16 and tap 8 + D1 through the replica removes V1 -= U1 (t_{8+D1} - t_8 + t_replica - (t_16 - t_8)) / tap_ps + n1. Then V1 loses the share leak1 and is clipped to the pump's range. Stage 2 takes the sample of the cycle before and its own decision of the cycle before: V2 -= ratio_cs_cf s, V2 += -U2 for D2 = 1, +U2 for D2 = 0, plus constant2, and V2 is clipped to the integrator's range.
- P3: Cs samples s = V1 + offset_follower - offset_ota + n_ktc, and D2 = V2 > offset_cmp2.

The output path forms Y = coarse + D1 - 4 (D2 - D2') with coarse and D1 two captures behind D2. n1 is the pump noise of one event and n_ktc the sampled noise, drawn from the model's own seeded sequence.

## Parameters

benches/model_fft.py runs these block decks at its corner and prints every parameter with its unit. The transfer bench needs the same decks for model_agreement. A deck is run once for both: the first bench to claim it runs it in build/shared_runs/, under a key made of the deck's text and the content of every file it includes, and the other copies its folder once it is done (lasmir/deck.py, SharedRun). The planted fault pump2_ota_bias runs in a copy of the project and its build, so there only the patched stage 2 deck is run again: at tt it moves the model's in-band error from 0.35 to 0.58 ps (2026-12-21, benches/model_fft.py on a patched copy, schematic block runs), above the 0.5 ps limit.

| parameter | unit | block run |
|---|---|---|
| tap_ps | ps | benches/gain.sp: taps 8 and 9 where they cross their complements |
| aperture_ps | ps | benches/flop_aperture.sp: where flop 8 decides, by bisection on FBI, against the crossing of T8 with TB8 |
| unit1_mv (U1) | mV | benches/gain.sp: V1 step of D1 = 1 against D1 = 0 |
| gain_error | share | benches/gain.sp: one-tap residual step over the unit step, less one |
| offset_c | units | benches/gain.sp: the constant step at D1 = 0 |
| leak1 | share a cycle | benches/leak.sp, with the pump firing |
| unit2_mv (U2) | mV | benches/review/stage2.sp: pump 2's step, scaled from the bench's tap to tap_ps |
| ratio_cs_cf | V/V | benches/review/stage2.sp: V2's step per volt of V1F - VREF |
| constant2_mv | mV | benches/review/stage2.sp: the step common to both D2 |
| noise1_mv | mV rms an event | benches/noise_pump.sp: each side's current noise at 100 MHz, integrated over half a tap plus the reset overlap of 0.68 tap, against the UP current for one tap |
| ktc_mv | mV rms | benches/noise_sample.sp: the noise on Cs through the follower and the sampling switch, integrated from 1 kHz to 100 GHz |
| offset_follower_mv, vt_mv | mV | benches/noise_sample.sp: operating point |
| range1_mv, range2_mv | mV | VDD/2 less 0.3 V of headroom for the cascoded pump and the folded cascode |

The comparator and OTA offsets, stage 2's leak and pump 2's noise stay at zero, because no block run gives them yet, and the tap spread and replica error stay at zero outside mismatch runs. The flop aperture matters because it sets where on a tap the residual starts: the effective residual at a code boundary is c plus the aperture in taps. Pump flicker noise is not carried: the pump's noise is taken at 100 MHz as white. benches/noise_delay.sp gives the delay line's jitter as an estimate (trip-point noise of a delay unit over its edge rate at mid-supply, sixteen units in quadrature), which the in-band rows leave out.
