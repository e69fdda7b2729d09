# Design notes

Each design failure met while building Lasmir, with its cause and its fix.

## Delay line, sampler flops and edge select

- The NOR latch after the StrongARM took 650 ps to reach Q. Cause: two NOR stages in series on the slow PMOS stack. Fix: a set-stack latch with a keeper, about 220 ps.
- The flops read a tap as crossed up to 1.4 Td early. Cause: an NMOS StrongARM fed by OUT and OUTB directly sees both inputs low between OUTB falling and OUT rising. Fix: inverters at the flop inputs, so the pair crosses high.
- Units after the FB edge were 6 ps slower than units before it. Cause: a clocked StrongARM loads its tap more than an idle one. Fix: the input inverters make the tap load independent of the clock, and the dummy loads copy them.
- A StrongARM hung for 600 ps when its inputs reversed during evaluation. Cause: the winning side lost its pull-down path. Fix: a late clock grounds the latch pair about 40 ps after CLK.
- The code switched 0.36 Td before the tap's 50% point, so stage 1 would have seen residuals from -0.36 to 0.64 unit. Fix: two inverters ahead of the FBI leg of the replica selector, whose three legs stay identical. At tt the boundary now sits at +0.02 unit.
- Unit 1 was 9 ps fast. Cause: the line input lacked a tap's loads. Fix: the line input carries them, and the input gate's pull-down stack is wider.
- Pump 2's PFD on T8 and T9 would have slowed units 8 and 9. Fix: T8 and T9 reach it through two inverters, and every other tap, the line input and the replica nodes carry a copy of the first inverter.
- At ss, 1.62 V, -40 C stage 1 wound up at every interval (transfer runs of 2026-12-20): V1 reached 0.58 V above VREF in the first cycle and stayed there. Cause: the edge select's shared nodes (X of path A, Z of the B select, Y ahead of B) were restored high only through NMOS pass devices, which reach about VDD - 0.8 V there, below the following inverter's threshold, so the keepers never took over. A stayed high from the P0 edge until the next cycle and B from the start, so the P2 pair never fired and the PFD held one pump output on until reset. The same mechanism is the likely cause of the first circuit's wind-up at ss at 11.25 and 14.5 taps. Fix: every pass device and off copy on those nodes has a PMOS twin, so each select is a transmission gate. A 2.2-cycle run at ss at 1.5 taps then showed P2 pairs in every cycle and V1 between -22 and +54 mV.
- Path A's shared node in the edge select left the operating point singular. Cause: the node has only its keeper while no gate is selected, and a stray wire capacitor was its only other element. Fix: the stray capacitor was removed, and benches start the node high.

- A sampler flop still unresolved when tap k+8 had passed left B alone in P0, and DN stayed on until RST1. A first bound pulled the shared node X down from a late edge taken two delay-unit copies after B through a 0.42 um stack, and still left A 3.3 to 6.3 tap delays after B at ss. Cause: X carries 17 legs and falls slowly, and even a normal leg takes about 2.5 tap delays from tap to A. Fix: the late edge drives A directly, since A's driver is now a NAND of X and the late edge, gated to P0 by SELP2B, and B's driver carries matching copies. benches/review/late_flop.sp then reads A at most 2.01 tap delays after B at tt and ss. The added stages delay A and B alike by 8 to 13 ps in normal operation, and B minus A moves by 0.5 ps.
- The late-flop bench found that sa_flop sets Q when clocked while RST is high, where doc/blocks.md says Q and QB stay low. It does no harm in the conversion cycle, since FRST falls before FB. Not fixed.

## Stage 1

- The PFD risked a second pulse after reset. Cause: the RST-gated precharge device next to the internal node shared charge onto it. Fix: the clock-gated device sits next to the node and the RST-gated one at the rail.
- Zero-pair pulses below about 150 ps vanished in the swap gates and drivers. Fix: a reset delay of two inverters and a restoring inverter after the swap gate. The reset delay is now 0.68 Td, above the 0.3 to 0.5 Td of the plan.
- Complementary outputs with a cross-coupled aligner caused break-before-make glitches on the cascode nodes. Fix: a transmission gate stands in for one inversion, and the drivers are sized so both switch pairs make before they break.
- UP and DN drifted 8 to 18% apart over corners. Cause: the 10 uA references used single devices of other lengths than the output devices. Fix: series stacks of the output device's length.
- The PMOS reference and cascode had no headroom at ss. Cause: pfet_01v8's threshold near 1 V there. Fix: lvt PMOS throughout the pump, sized for its larger mismatch slope.
- The pump switches dropped 0.3 V at 60 uA and took the cascodes out of saturation. Fix: wider switches (NMOS W 2, PMOS lvt W 6).
- The pump's DC imbalance moved V1F by 5 mV per uA. Fix: the PMOS source device is trimmed to a DC ratio of 1.00 at tt.
- The follower had 14 mV of systematic offset at ff. Cause: DIBL with unequal drain voltages at L 0.5. Fix: input L 0.75, load L 1.5.
- A 125 fF decoupling capacitor on V1F left 3.6% of settling error on Cs. Fix: 62 fF and a wider input pair, 1.1%.

- Stage 1 wound up wherever its effective residual left 0 to 1 unit, because a one-bit loop removes at most one unit a cycle and every constant charge shifts the residual. Converged at tt, the first circuit's residual at 8.48 taps was about 1.12 units and V1 climbed 3 mV a cycle. Fix: comparators L, M and H at VREF - VT, VREF and VREF + VT, D1 from -1 to 2, and the P2 pair's B leg from tap 8 + D1 (taps 7 to 10). The transfer runs of 2026-12-20 at tt (reltol 1e-3, schematic) then held V1 within 1.0 unit beyond VT at all five intervals, and the effective residual offset c read 0.63 to 0.67 unit.
- The tap 7 leg of the P2 select needed a tap 7 input with the same load as every other leg. Fix: the delay line's dummy gate load on T7 gave way to the edge select's tap 7 inverter, pass device and off copy, and the off copy on the tap 10 inverter became that leg's pass device, so every tap keeps two switch loads.
- VT came out at 46 mV at tt (2.6% of VDD) where the string's 3 um segments were drawn for 2%. Cause: the res_high_po contact ends add about one micrometre of body to each segment. Kept, since VT only has to lie between one and a few units: it is 2.7 units at tt, where the measured unit is 17.1 mV.
- The measured unit is 17.1 mV at tt, not the 26 mV of the plan's budget table. The pump's charge per picosecond of pulse difference at these pulse widths is that of about 37 uA rather than 60 uA; the constant of the zero pair is 23.7 mV (1.4 units). Not traced further; every budget in units uses the measured unit.
- Path B's edge movement of the first circuit (P2 pairs from 234 to 246 ps) did not appear at reltol 1e-3: the one-tap removal steps of the 8.0-tap run of 2026-12-20 lie within 0.7 mV of each other. It came from the looser tolerance of the first bench settings.
- The leak of stage 1 with the pump firing zero pairs read -1.06% a cycle at ff against the 1% row, after the detector took hvt drivers and the leaves lost their wire loads. With the other side of the pump held off, the UP side alone read -1.78% and the DN side +0.58% (benches/leak.sp with the pump inputs tied, ff, 1.98 V, 125 C). Cause: while one switch of a pair is still on, the other turns over when its gate crosses a threshold set by its source, which follows V1, so the charge each pulse delivers moves with V1. An ideal follower, a removed hold switch and the pump's static output resistance (0.1% per 50 mV) changed nothing, and resizing the detector's drivers moved the two sides by under 0.6%. Fix: smaller switches with less gate charge, the UP pair pfet_01v8 at L 0.15 and W 3 (was pfet_01v8_lvt at L 0.35 and W 6, 4.7 times the gate area) and the DN pair at W 1 (was 2). The leak then reads -0.17% at ff, +0.05% at tt and -0.08% at ss (runs of 2026-12-21 of the bench's deck, schematic). The UP source loses 1% of its current over V1's range at ss, where the lvt switch had held it flat.
- The same change moved the zero pair's charge (SWAP high) from -2.8 to +4.1 mV over the corners to +2.5 to +3.5 mV and raised the offset c by about 0.3 unit at tt and ff, which would have put it near 0.8 unit. Fix: the P0 extra delay of path B, two inverters FBA and FBD after FBI (0.35 tap at tt and ss, 0.46 at ff, benches/review/edge_select.sp), gave way to a 3 um gate load on LF (0.16, 0.13 and 0.16 tap). The offset now varies less over the corners, because it no longer rests on the hvt FBD driver, which was 11% weaker at ss.

## Comparator, bias and stage 2

- The comparator repeated its last decision at 1 mV. Cause: the SR latch's NAND inputs loaded the two sides differently by state. Fix: equal inverters feed a NOR latch.
- The input pair's gate charge (3.9 fC) landed on V2's 0.1 pF but on VREF's 2 pF, an offset of 20 to 50 mV. Fix: lvt dummies on each input, with source and drain on CLK, return it.
- The integrator loop showed a right-half-plane pole when opened at the OTA input. Cause: the path through Cs and VREF to the non-inverting input. Fix: the loop is opened at the OTA output with double injection.
- The transfer switches barely conducted at mid-rail at ss, and the phase margin fell to 18 deg. Fix: wide lvt switches.
- With XFER low the loop gain tripled and the phase margin fell to 19 to 38 deg. Fix: a load-matching capacitor Cm takes Cs's place on the summing node while XFER is low.
- The OTA's PMOS mirror gave 21 uA instead of 30 uA and starved its cascodes at ss. Fix: a cascode-copy reference with matched finger width.
- A CMOS sampling switch added 6% to the interstage gain, because both channel charges follow V1F. Fix: an NMOS sampling switch.
- An NMOS transfer switch left -6.6 mV per cycle. Fix: a balanced transmission gate, -0.9 mV.
- The bias's standard-threshold PMOS mirror starved its NMOS copy at ss (9.4 uA). Fix: lvt.
- A 4 uA VREF divider settled with a 225 ns time constant. Fix: 12 uA, 75 ns.
- Pump 2's idle current and its source-sink imbalance moved VREF by up to 130 mV in the whole converter at tt. Cause: pump 2 dumped into VREF, which has the divider's 37.5 kOhm behind it. Fix: pump 2 dumps into a follower of VREF (an ota_follower biased from a fifth bias output).

## Sequencer

- The Cs sampling phase never rose above 0.5 V. Cause: an internal net named samp and the port SAMP are one node in SPICE, which ignores case, so two inverters fought. Fix: the internal net is sampi.
- The wake counter ended HOLD one gate delay after ENABLE rose. Cause: the flip-flop's clear forced only the outputs of its NOR gates low, so the master kept a stored one, and a slave left transparent by a high clock passed it on at release. Fix: the master loop uses a NAND with the inverted clear, which holds the master's output high, so both latches store the cleared state.

## Whole converter

- The transfer runs began with V1 0.7 V below VREF. Cause: the sequencer came out of the operating point in an arbitrary phase, and a PFD left out of reset pumped for nanoseconds. Fix: runs that skip the wake count start in P3, where both PFDs are in reset and both comparators precharged, with the phase and wake-count flip-flops set in both latches.
- HOLD stayed high although the wake count was set to done. Cause: only the flip-flop's output was set, so its master latch came up in the other state and won at release. Fix: both latches are set.
- The whole-converter operating point took minutes or failed, once with a divider node at -1392 V. Cause: the integrator and latch nodes have no DC path. Fix: rshunt of 1 TOhm in the converter benches, after which it converged in seconds.
- The output path's co-simulation failed to load in a clone whose folder name had capitals. Cause: ngspice lowercased the absolute path of the compiled model in the whole converter's deck. Fix: the path is relative to the run folder, six folders below the project for signoff's decks, and the project's own drivers rewrite it for their folders.
- Runs were killed by the kernel for lack of memory when the transfer bench ran its five intervals beside signoff's other benches. Cause: a converter run holds 1.6 GB, most of it the kit's models, and 20 of them overran the 24 GB machine. Fix: the transfer bench runs at most a third of the cores' worth of intervals at once.
- A whole-converter cycle costs about 32 s of one core at tt (ten cycles, 2026-12-20), and 40 to 55 s of wall time on a loaded machine, nearly three times the 12 s budget. Cause: 1,921 transistors (the plan had 1,100), and four delay-line edges a cycle, each a long stream of fine time steps. Measures taken: KLU, device bypass and looser tolerances in the converter benches (about 40% of the default run time). Not fixed yet: the flop and dummy-load count.
- Path B's edge moved by up to 25 ps from cycle to cycle at a fixed FB interval (diagnostic runs at 1.5 and 14.5 taps at tt), so the residual carries a pattern-dependent error of about 0.2 tap. Its cause is not found yet. It makes the gain figure from two residuals 0.3 tap apart unreliable.
- Without the output path's bridges, a two-cycle run at 8.0 taps at tt with the converter's options drove V1 to -500 mV, and with trtol 7 to +80 mV, where runs with a 10 ps maximum step, with or without the bridges, stayed between -18 and +43 mV. Cause: with trtol 20 and a 200 ps maximum step the solver's own error control leaves steps too long around the pump's pulses, and only the bridges' stops at every flop output crossing kept the converter benches on the fine-step answer. Fix: none yet; the converter benches keep the bridges, whose runs took the same comparator decisions as the 10 ps runs, and any bench of the converter without them must use a short maximum step. A step control that does not rely on the bridges is part of the simulation-cost work.
- At 8.0 taps at tt every code of the CI run came out undecided. Cause: a sampler flop balanced on a tap boundary stays metastable for nanoseconds in a noiseless run, and the output path's input bridge read its middle level as unknown, which the pipeline kept. Fix: the bridge reads at VDD/2 with no unknown band, as a flip-flop of the output path would settle one way. With it, the transfer runs of 2026-12-20 at tt, ss and ff decided every code after the pipeline latency.
- At ff the 4.75-tap run of the first CI run jumped by 8 codes part-way and stayed there. The run of 2026-12-20 with the bridge at VDD/2 held its code (mean 6.21 against 4.75 taps plus the common offset), so the unknown level was the likely cause; the jump itself was not traced.
- At ss, 1.62 V, -40 C stage 1 wound up at 11.25 and 14.5 taps: V1 - VREF rose to 0.71 and 0.84 V, D1 stayed at one value and the codes held at 13 and 16, so the transfer error was 0.317 LSB after one common offset (runs of 2026-12-20). The likely cause is the tap-boundary case (design review, row 13), whose P0 pair exceeds the one-tap P2 pair by more at ss; not traced yet, and listed as open.
- The wake-up run at ss of 2026-12-20 gave no figure: the codes alternated between 5 and 13 from code 10 to code 33 (VALID rose at 630 ns, near code 25) and then held at 10, and the 70-cycle record ended two codes before the 24-code means could agree. Cause: the record was sized for a wake near the plan's 24 cycles, not for the 1 us limit. Fix: 90 cycles, so that a first settled code as late as the limit (code 40 after ENABLE) still has the 48 codes that the wake figure compares.

- The CI run of commit 356ef4e ran up to 14 whole-converter simulators at once and left 336 MB of the 24 GB free. Cause: each transfer bench started three intervals at once, each run holds 1.7 GB, and the three corners' benches and the wake-up runs started together. Fix: a further interval starts only once the last one has read its netlist and about 6 GB stay free.
- The D2 window rule found no start at 14.5 taps at tt. Cause: D2 alternated with a single slip at cycle 23, so every 24-code window that the 38-cycle record allows straddles the slip and has unequal ends. Fix: the transfer bench then takes the first start and adds stage 2's end term, 4(D2 after the window - D2 before it)/24, back to the mean, which equals what a matched window gives. The term is printed for every interval.
- The gain bench placed FB from the taps' 50% points, but flops 8 and 9 decide where a tap crosses its complement, about 0.31 tap earlier, so residuals meant for 0.9 of tap 8 landed on k = 9. Fix: FB is placed from the complement crossings measured in the same sample.
- V1 keeps settling 3 to 7 ns after the P0 pulse, about 9 mV of tail of which 1.5 mV per tap depends on the residual, so a step read before the comparators clock reads the gain about 8% high. Fix: the gain bench reads whole-cycle steps 0.3 ns before REF.
- The first comparator decision after the operating point moves V1 by about 2 mV more than later ones. Fix: the gain bench measures from its second cycle.
- Without mismatch the gain bench reads +2.6% at tt and +3.4% at ff (reltol 1e-4, no bypass), most of the 5% limit. Not traced yet.
- The gain bench at reltol 1e-3 with bypass read +7.4% at tt against +2.6% at reltol 1e-4 without bypass, and its cycle steps scattered by 0.58 mV rms against 0.056 mV. The bench therefore runs at the reference settings, about 9 minutes of one core a sample.
- Power-down current at ff, 1.98 V, 125 C is 63 uA. Cause: off-state leakage of minimum-length pfet_01v8, 224 nA per micrometre there against 1.2 nA for pfet_01v8_hvt, spread over every block; the bias outputs IB1 to IB5 also float near 0.4 V and leave the mirrors partly on. Clamps on IB1 to IB5 and on IBIAS lowered the total by only 2 uA and made the active run's operating point come out with ENABLE at mid-rail, so they were taken out. Not fixed: the logic PMOS that sit off in power-down need hvt or a longer channel.
- The IBIAS pin rose to 38 V in power-down, because the bench's 10 uA source drives a pin whose diode is switched off. Not fixed: a clamp from IBIAS to VSS driven by ENB.

## Simulation cost

- A converter cycle at tt cost 40.0 s of one core at reltol 1e-3 and 63.2 s at 3e-4 (four cycles at 8.48 taps, 2,047 transistors, about 1,070 and 1,735 accepted time points a cycle). Device loading takes 73% of the analysis, and the P0 and P2 launches and returns hold about 800 of the points. Removing every dummy load (11% of the devices) made each iteration about 12% cheaper, so the cost follows the transistor count, because the kit's transistor subcircuit copies its models into every instance.
- Fixed capacitors in place of the latch gates and switch drains behind the dummy loads (62 devices fewer) kept every unit delay within 0.03 ps but added 4.5% time points and iterations, and stopping the P2 launch after tap 16 (unit 17 as a NAND with LREF) left the points in the P2 windows unchanged, since the replica and taps 1 to 16 set the step there. Both were dropped. The sequencer's flip-flops take the clear's complement from the enable chain instead of building their own (18 devices fewer), which moved no phase edge by 1 ps at tt or ss (benches/review/sequencer.sp) and saved about 1.5%. Sharing the flip-flops' clock inverters moved edges by 3 to 25 ps and was dropped.
- A hand-written copy of the delay unit came out 5 to 7 ps slower than the xschem cell, because the cell sets nrd=0 and nrs=0 and the kit's default adds source and drain resistance. Copies must carry the same parameters.
- In the local CI run of e67cb2e the power bench at tt had not ended after signoff's default 30 minutes, and active power gave no figure. Cause: the power runs share the machine with the converter benches, up to 18 simulators on 8 cores, and the default time-out was set for a machine of their own. Fix: both power benches may take 120 minutes, as the converter benches may.

## Recombination

- The plan's recombination Y = coarse + D1 - 2(D2 - D2') cancels stage 1's error only for a stage 2 that removes units alone. With the bipolar unit pump (plus or minus one unit, a two-unit step between decisions) and Cs/Cf = 1/2, stage 2's decision estimates stage 1's error as 2 - 4 D2. Fix: the output path weighs D2 by 4 (STAGE2_WEIGHT in rtl/lasmir_out.sv) and aligns coarse and D1 two captures behind D2, which the sequencer's timing sets (D2 is decided at 21.35 ns and captured at the next 12.2 ns). The difference-equation run of scripts/mash_alignment.py (in-band stimulus at 8.48 taps, Td = 180 ps) gives 0.076 ps rms over 400 kHz with the weight 2 and 0.032 ps with 4, and over 100 kHz 0.0063 ps against 0.0007 ps. Two captures of alignment gave the lowest figure of the three tried.

## Power-down

- Power-down current at ff, 1.98 V, 125 C was 63.9 uA against the specification's 10 uA: flops 19.6, delay line 17.5, sequencer 8.3, stage 1 8.1, stage 2 6.0 and edge select 4.6 uA. Cause: a minimum-length pfet_01v8 leaks 206 nA per micrometre there, about a thousand times an nfet_01v8 of the same length, and every static gate whose output ENABLE low leaves low has such a PMOS off across the supply. The bias lines IB1 to IB5 also floated near 0.4 V on the 80 nA that each lvt mirror output leaks, and the consumers' mirrors copied it.
- Fix: each PMOS that sits off while powered down is a pfet_01v8_hvt 1.4 times as wide. It leaks 0.96 nA per micrometre and has the standard device's drive at tt, 11% less at ss and ff. In the delay unit only the second inverter's PMOS sits off, and at 2.8 um it keeps the tap delay at tt and ss. The sequencer's inverters and NAND gates are hvt throughout. FRST and RST1 are also asserted while ENABLE is low, so the sampler flops and PFD 1 are reset and no edge select gate is left open by an old flop state. IBIAS is clamped to VSS, which also ends the pin's rise to 38 V, and IB1 to IB5 are clamped to the reference gate NG, which M3 holds at VSS.
- Clamps from IB1 to IB5 straight to VSS, even 20 um long, left the whole converter's operating point unsolved, as in the first attempt: true gmin stepping ended at a point with every pin driver near mid-rail and 0.77 A in VDD, and the transient that followed cleared the wake count, so the power bench failed its state check. Returned to NG, which sits near 0.7 V while converting, the clamps are reverse-biased then, and the power run's operating point converges by dynamic gmin stepping. The power-down run still ends its gmin stepping at such a point. A run one change earlier (RST1 not yet asserted), whose operating point converged, read 10.6 uA against 10.5 uA, so the figure does not hang on it.
- With LIN's driver at 2.35 um, like the other drivers, unit 1 came out 4.3 ps slower than the rest at tt (benches/review/edge_sweep.py, spread of the 16 units 5.0 ps). LIN's driver now copies the delay unit's second inverter at 2.8 um, and the spread is 1.6 ps at tt and 1.1 ps at ss, against 1.5 ps at ss before. The transfer and wake-up runs in the table below were made before this change.
- The sequencer's outputs come 0.07 to 0.18 ns later at ss, 1.62 V, -40 C (benches/review/sequencer.sp), and FRST falls 1.56 ns before REF there, against 1.69 ns.
- The hvt drivers on path B (FBD, RIN) are 11% weaker at ss than the devices they replace, and the effective residual offset c at ss rose from 0.54 to 0.59 unit to 0.60 to 0.73 unit, above the plan's 0.7 at 1.5 taps. The FBD driver was later removed with the P0 extra delay (see Stage 1).
- Since FRST and RST1 are asserted while powered down, the power bench's operating point at tt ended true gmin stepping at a point with the pin drivers near mid-rail, the wake count cleared and the bench failed its state check (HOLD high throughout). The transfer and wake-up runs, whose blocks share one supply, converge by dynamic gmin stepping. Fix: the power and power-down benches solve with Sparse 1.3 instead of KLU, with which dynamic gmin stepping converges and HOLD stays low (792 uA at tt in a run of the bench's deck).
- The PFDs of stage 1 and stage 2, the four comparators' latches, the D1 decoder and the HOLD inverters still held 10.1 uA of the 10.5 uA. Fix: the same change there. The detector's output drivers, its flops' Q drivers and the reset driver take hvt PMOS at 1.4 times the width (gate cells inverter_hvt_*), as do the comparator's NOR latch, the decoder's NOR gates and the HOLD inverter. Power-down at ff then reads 1.27 uA (`signoff sim` powerdown run of 2026-12-20): sequencer 0.19, delay line 0.07, flops 0.08, edge select 0.03, bias 0.22, stage 1 0.20 and stage 2 0.49 uA.

Off-state leakage at ff, 1.98 V, 125 C (gate at source, 1.98 V across, nA per micrometre of width; a stack is two devices of that length in series):

| device | L 0.15 | longer | stack of two at L 0.15 |
|---|---|---|---|
| nfet_01v8 | 0.22 | 0.045 at L 0.5 | 0.055 |
| nfet_01v8_lvt | 1.9 | 0.15 at L 0.75 | |
| pfet_01v8 | 206 | 12.4 at L 0.18, 1.2 at L 0.2, 0.016 at L 0.5 | 7.2 |
| pfet_01v8_hvt | 0.96 | 0.016 at L 0.5 | 0.083 |
| pfet_01v8_lvt | 980 at L 0.35 | 206 at L 0.5, 14 at L 1.5, 4.8 at L 2, 2.7 at L 3 | |

Supply current by block on the schematic (benches/block_current.py), before and after. The runs after are `signoff sim` runs of 2026-12-20, the power-down one at ff, 1.98 V, 125 C and the active one at tt, 1.8 V, 27 C converting at 8.48 tap delays. The stage 1 figures after include the redrawn stage 1 core.

| block | powered down, ff (uA), before | after | active, tt (uA), before | after |
|---|---|---|---|---|
| sequencer | 8.27 | 0.20 | 47.2 | 50.6 |
| delay line and replica | 17.49 | 0.07 | 183.3 | 198.3 |
| sampler flops | 19.63 | 0.10 | 85.5 | 91.1 |
| edge select | 4.60 | 0.04 | 37.1 | 37.4 |
| bias and references | -0.18 | -0.05 | 73.0 | 73.1 |
| stage 1 | 8.06 | 5.41 | 148.3 | 139.8 |
| stage 2 | 6.03 | 4.73 | 201.6 | 197.9 |
| total | 63.9 | 10.5, then 1.27 with stage 1 and stage 2 changed as well | 776.0 (1.397 mW) | 788.1 (1.419 mW) |

The negative bias figures come from VREF, which floats while powered down and still drifts on its decoupling capacitors during the record.

Tap delay, the transfer at ss, 1.62 V, -40 C and the wake-up at ff, before and after, on the schematic. The figures before are from the CI runs of commits 356ef4e and ef396b7, those after from `signoff sim` runs of 2026-12-20 (tap delay at tt from the power run, at ff from the wake-up run).

| figure | before | after |
|---|---|---|
| tap delay, tt / ss / ff | 108.9 / 162.2 / 87.5 ps | 106.7 / 163.2 / 94.7 ps |
| error after one common offset at ss (code_error_lsb) | 0.025 LSB | 0.067 LSB |
| best-fit error at ss (inl_lsb) | 0.017 LSB | 0.025 LSB |
| V1 beyond VT at ss (v1_overrange_units) | 0.61 unit | 0.76 unit |
| wake-up at ff, ENABLE to first valid code | 619.4 ns | 619.5 ns |

## Stage 1 core schematics and layout

- Netgen flattened a gate cell that took its sizes as instance parameters with the cell's defaults (an inverter came out with W 1 against 3), so LVS of the flattened core would have failed. Cause: netgen does not pass instance parameters into subcircuits. Fix: gate cells without parameters, named by their sizes (inverter_3_1p5, transmission_gate_1_2, nor2_3_0p42).
- The first redraw of the comparator shorted VSS to CLK and to every wire load. Cause: each wire load's return wire ran through its own top pin, and the loads' labels named nets that carried no other label. Fix: internal nets are named on their wires, and the wire loads later left the leaves altogether.
- xschem exited with status 10 on the transmission gate while writing a correct netlist, which stopped make. Cause: the symbol's X and Y pins were declared inout while the schematic's ports were an input and an output. Fix: the directions agree.
- LVS refused the core while its leaves held estimated wire loads, because they are ideal capacitors. Fix: the detector, pump and comparator leaves lost their wire loads, stage 1 keeps loads only on nets that leave the core, and stage 2's copies of those leaves now run without the estimates on their inner nodes.
- The first extracted core fired only the A flop and stepped V1 by 255 mV. Cause: per-net tracks ran to spines at the far left, 100 to 150 um long, and loaded the detector's dynamic nodes with 40 to 70 fF. Fix: short tracks and one metal 4 riser per net near its terminals.
- Magic silently dropped instances placed right after a device cell was generated, because drawing a new cell takes the box with it. Fix: every device cell is made before the top cell is opened.
- Wells and substrate came out untied in LVS. Cause: the generator's guard ring carries no metal 1 unless a side is given vias. Fix: `viagl 100`, with the well stub on the ring's left side.
- The droop bench of the extracted core read 0.09% at tt on a unit step of 43.6 mV, three times the schematic's. Cause: the bench took the whole one-tap step as the unit, and the extracted detector adds an offset of about 0.8 unit (a zero pair steps V1 by 10.8 to 11.5 mV) that the schematic does not have (0.6 mV). Fix: the bench runs a second core on a zero pair and takes the difference, and a unit of zero or less fails the row.
- At ss the extracted detector misfires: a zero pair steps V1 by 153 mV. Flop B's Y falls 0.8 ns after flop A's and its Q rises only as the reset arrives, so DN never fires. Each flop's X node is precharged through two 0.84 um hvt PMOS in series once RST1 falls, and with 12 to 13 fF of wiring it is still charging when the edges come 1 ns later. Mirroring the detector's halves in the rows did not help (offset 11.5 to 10.8 mV at tt). With the smaller pump switches the same layout stepped V1 by 201 mV on a zero pair at ss. Fix: the detector is drawn by hand as blocks of device columns with local metal 1 and 2, one flop drawn once and placed mirrored for B. X and Y fell to about 6 and 11 fF, and the zero pair at ss to 25.7 mV. The precharge devices keep their size: X reaches 1.14 V in both flops when the pair arrives.
- The hand-drawn detector still stepped V1 by 25 mV on a zero pair at tt and ss. Cause: DN and DNB ran 25 to 28 fF of wire to the switch gates below the tall resistor row, against about 12 fF for UP and UPB. Removing only those four wires' capacitance from the extracted deck brought the step to -0.4 mV at tt. Fix: the four pump switches have rows of their own under the detector, with the drivers right above them. The zero pair now steps V1 by 0.67, 0.84 and 1.59 mV at tt, ss and ff, and the droop row is met at all three (0.11, 0.12 and 0.14%, signoff/lasmir_stage1.toml run of 2026-12-21, extracted).
- The extracted core is not yet fit for the converter benches. The gain bench (benches/gain.sp at reltol 1e-3, 2026-12-21) reads the offset c as 0.73, 0.25 and 0.69 unit at tt, ss and ff on the extracted core against 0.05, -0.19 and 0.06 on the schematic, and the unit falls from 20.1 to 15.9 mV at tt. The schematic's detector and pump carry no wiring, so its zero pair steps V1 by -3.05 mV at tt where the drawn one steps it by +0.67 mV, and V1's 59 fF of wiring lowers the unit. The gain bench's c lay 0.42 to 0.52 unit below the transfer bench's on the earlier circuit, so the extracted core would put c near 1.1 at tt and ff, above the plan's 0.7. Not fixed: path B's P0 delay has to be set on the extracted core, and the converter benches keep the schematic core until then. With the comparators redrawn, V1 carries 46 fF, and the gain bench at reltol 1e-4 reads c as 0.75 unit and a residual gain error of +8.7% at tt, against +0.25% on the schematic (run of 2026-12-22, one sample without mismatch); the notes below trace and mend that rise.
- The core's droop bench fed both slices, the one-tap slice and the zero-pair slice, from one pump mirror and one follower mirror, so each pump and follower ran on half its current and the schematic core read a unit of 10.1 mV at ff against 18.8 mV. Fix: each slice has its own mirror devices (ff, 1.98 V, 125 C: droop 0.14% of 18.8 mV, schematic). The extracted figures above came from the halved bench. The stage 1 benches now share one include for supplies, drivers and references.
- While checking the droop measure, signoff judged a droop row met with -2.87% at ss (a negative unit), although its help says a lone maximum met only by a negative value fails. The bench now fails such a unit itself.
- The first drawn comparators resolved late and H tripped below M, so D1 = 1 never occurred at tt and ff, and at ss the output path captured another D1 than the P2 pair removed. With V1 through 10 kOhm, H tripped 41.0 mV below VREFH at tt, the selects settled 4.27 ns after CMP1 at tt, and at ss the comparators were still undecided when CMP1 fell, 1.4 mV from their thresholds (benches/comparator.py, runs of 2026-12-22, extracted). Cause: the comparators stood in two shared rows of guard-ringed single fingers, and their inner nets ran on row-long metal 3 tracks. LN and LP carried 25.6 to 46.4 fF of wiring, unequally, SN and SP 17.4 to 28.3 fF, and H's LN and LP ran beside M's SN and SP at 5.5 fF each. Fix: each comparator is one mirror-symmetric block of device columns drawn the detector's way, with no net beside another comparator's (doc/layout.md, Comparators). LN and LP now carry 9.2 fF each, and SP and SN 3.4 and 3.2 fF.
- The first compact comparators still tripped 4.5 to 7.4 mV below their references at tt. Cause: V1 carried 2.04 fF to CMP1, so CMP1's rising edge lifted V1 on C1 while the comparators decided. Most of it came from CMP1's riser, which the block's router had put between two units of the input pair, across V1's channel track. Removing the V1 to CMP1 capacitance from the extracted deck moved all three thresholds up by 6.0 mV at tt. Fix: CMP1's riser sits on the block's centre line between the V1 and reference gates, and CMP1's channel track lies at the far side of the channel. V1 now carries 1.05 fF to CMP1, 0.35 fF from each comparator, as much as each reference carries, and the offsets lie within 1.7, 1.6 and 2.9 mV at tt, ss and ff (benches/comparator.py, runs of 2026-12-22, extracted).
- With CMP1's track moved between LP and LN, which took away the 2.3 fF between them, the comparators resolved slower, not faster: at ss M took 5.39 ns on the step below its threshold, and H kept its last decision there. CMP1's track went back to the channel's far side.
- The comparator bench placed its settle levels 1.5 mV from the midpoint of the two sweep steps around a threshold, which can lie on the wrong side of the true threshold, and then counted a correct decision as a wrong select. Fix: the settle levels are the two sweep steps themselves, with the select that the sweep saw on each.
- The compact comparators raised the residual gain error of the extracted core at tt from +4.3% to +8.7% (benches/gain.sp, one sample without mismatch, reltol 1e-4, runs of 2026-12-22). Cause: each comparator's output M (L, H) ran on the channel track two above V1's, with nothing between them over V1's span, and carried 0.20 fF to V1 against 3 aF for MB. The SR latch holds a decision for the whole cycle, so each change of decision left about 0.36 fC on C1, and the decisions follow the residual. Removing those three capacitors from the extracted deck gave +4.8% at tt, moving them to the complements +0.9%. Fix: V1 and the reference share the track next to the input pair, and a VSS shield tied to the rail at both ends runs between them and the rest of the channel (doc/layout.md, Comparators); each output now carries 3 to 6 aF to V1. CMP1's track as the shield instead raised V1's coupling to CMP1 from 1.05 to 1.65 fF, moved M and H 3 mV at ss, and at tt the settle run read a wrong select; it was dropped.
- With V1 shielded, H at ff held its last decision over about 1 mV: on a 0.5 mV staircase it rose at 1.5 mV below VREFH and fell at 2.5 mV below it, in the earlier drawing as in the shielded one, and the comparator bench's settle run at ff read a wrong select on the step 1.5 mV below H's threshold. The schematic showed no such band. Cause: each output ran beside the latch node whose fall it follows (M beside LP), so an SR latch flip that starts while LP and LN are still resolving pushes them back; removing the outputs' capacitance to the inner nodes from the extracted deck removed the band. Swapping M and MB turned it into a band where H changed its decision every cycle. Fix: a second VSS shield between LP and LN and the outputs, on the same two risers as the first, so each output carries 0.15 to 0.18 fF to each latch node, equal within 0.012 fF; the band is gone on the 0.5 mV staircase. A first version whose lower shield was shorter left LN 0.2 fF more wiring than LP and moved the offsets by up to 3 mV.
- With the outputs shielded, the extracted core read +4.9% at tt, -1.9% at ss and +13.1% at ff (benches/gain_core.py, runs of 2026-12-22), above the +11.8% of the earlier drawing at ff. Cause: V1 dropped on metal 3 from its landing in the channel across the NMOS row, over the pair's tail straps and over the tail, XP and CMP1 bars, which put 0.22 fF between V1 and each comparator's XP and tail. Removing those six capacitors from the extracted deck gave +11.2% at ff, removing V1's 1.05 fF to CMP1 +12.6%, and holding CMP1 low +12.2%. Fix: both inputs drop on metal 4, which leaves 0.18 and 0.15 fF; the core reads +4.5%, -1.9% and +12.0%. The rest of the error at ff stays with the comparators idle and is not traced.

## Model and its block runs

- The stage 1 block deck (benches/gain.sp) gave no figure at ss: its last cycle, at a residual of 0.1 tap, read k = 7 (Q8 low). Cause: at ss, 1.62 V, -40 C flop 8 decides close to 0.1 tap after tap 8 crosses its complement in that deck, so the low residual lay on the flop's boundary. Fix: residuals of 0.2 and 0.8 tap. The model's parameters at ss then came out (run of 2026-12-21, schematic). At tt the gain figure moved from +0.76% at 0.1 and 0.9 tap to -1.86% at 0.2 and 0.8, at reltol 1e-4, which says the P0 step is not linear in the residual at the tap's ends; not traced.
- The model's mean codes lay 0.21 to 0.25 LSB below the transistors' at 1.5, 8.0 and 14.5 tap delays at tt (benches/transfer.py, run of 2026-12-21). Cause: the offset c comes from the stage 1 block deck, where FBI clocks two sampler flops against sixteen in the converter, so its edge, which starts path B, is faster there. With all sixteen flops on FBI the deck reads c = 0.227 unit against 0.060 at tt (run of 2026-12-21, reltol 1e-4), which closes most of the 0.25 LSB, but its gain error moves from -1.9% to -3.1% as well. The sampler flops' aperture (benches/flop_aperture.sp: -0.031 and +0.024 tap at tt and ss) does not explain the gap. Not yet adopted, because the gain figure that comes with it is not traced (see the next note).
- The model's in-band error at 8.0 tap delays read 0.45, 0.60 and 0.40 ps at tt, ss and ff, against 0.14 to 0.17 ps at 8.48 and 0.14 ps everywhere inside the tap at tt (scripts/model_review.py). Cause: 8.0 tap delays lies on a tap boundary, which the 0.1 LSB sine crosses twice a period. Where the code steps, D1 takes over the tap, and a residual gain error g leaves a step of g taps in the output each time, a square wave that the sine fit does not remove and whose harmonics fall in band. Lowering VT towards one unit in the model changed nothing (0.73 ps at tt with the sixteen-flop parameters, for VT of 2.4, 1.3 and 1.0 units), and the figure follows |g| (0.25 ps at +0.76%, 0.45 ps at -1.9%, 0.74 ps at -3.1%, tt). So the in-band row at a tap boundary needs the residual gain within about 1.5%, well inside the 5% of its own row. Open, with residual_gain.
- model_fft and the transfer bench each ran the seven block decks at every corner, about 20 core-minutes a corner twice, and model_fft's block decks waited for memory behind the converter runs, so at tt it took 44 of its 60 minutes in the local CI run of 90ad627. Fix: a deck is run once at a corner for both benches (lasmir/deck.py, SharedRun, keyed on the deck and the content of its includes), and model_fft may take 120 minutes as the converter benches may. The first key took the included files whole and missed: signoff heads each bench's cell netlist with a comment that names the bench, so the two benches' keys differed; comment lines are now left out of the key.
- The first datasheet from a whole sign-off run (local CI run of e67cb2e) came out without its model parameters and plots. Cause: scripts/datasheet.py read each bench's run.log, which signoff writes only for deck benches; its command benches write command.log, and a missing log read as no figures. Fix: the generator reads the bench's own log and fails where there is none.

## Output path on the kit's cells

- The co-simulated output path draws no supply current. scripts/output_path_spice.py synthesizes it with Yosys onto sky130_fd_sc_hd (131 cells, 2,022 transistors) and writes a subcircuit of the kit's cell netlists, with the project's junction estimate on every transistor and 0.6 fF of wire a pin. `benches/block_current.py --cells` puts it in place of the d_cosim instance and the output bridge. At tt it draws 39.8 uA and the macro 1.512 mW against 1.5 mW. Powered down at ff, 1.98 V, 125 C it draws 0.23 uA (runs of 2026-12-21, schematic). Open: the macro is over its power row with the output path counted.
- Without the input bridge the run took 1.3 times the CPU but read 1.533 mW. Cause: ngspice keeps its default trtol of 7 without an XSPICE device and took 3.2 times fewer time points. Fix: the input bridge stays, reading into nets that go nowhere. The run then costs 3.2 times the co-simulated one and holds 2.7 GB, so CI keeps the co-simulation.
