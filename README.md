# Lasmir

Lasmir is a noise-shaping time-to-digital converter, a hard macro on SKY130 for the digital PLL that makes a SerDes reference clock. It codes the interval between a reference edge (REF) and a feedback edge (FB) at 41 MS/s. A 16-unit inverter delay line, sampled by StrongARM flops at FB, gives the coarse code. The residual between the last crossed tap and FB drives a MASH 1-1 charge-pump modulator, so the residual's quantization error leaves with second-order shaping. The selling figure is the in-band time error over a 400 kHz loop band. The macro runs from one 1.62 to 1.98 V supply over -40 to 125 C, and takes its bias current and clocks from outside.

```
REF --> delay line (16 + 8 units) --taps--> 16 StrongARM flops --thermometer--------------+
          |  tap k+8                           ^ FBI (buffered FB)                        |
          v                                    |                                          v
       edge select: P0  A = tap k+8,  B = FBI through an 8-unit replica         output path (RTL)
                    P2  A = tap 16,   B = tap 8+D1 through the replica        coarse + D1 - 4(D2 - D2')
          |
          v
       PFD --> direction swap --> cascoded pump --> C1 --> comparators L, M, H --D1 in -1..2-->
                                                     |
                                     follower (also the pump's dump node) --> Cs
                                     stage 2: folded-cascode integrator with Cf,
                                     unit pump 2 (dump on a VREF follower), comparator 2 --D2-->
CLK4 --> sequencer (phases, launches, selects, resets, wake count)      DOUT[5:0], VALID
IBIAS --> bias (five 10 uA outputs), VREF = VDD/2, VREF +- VT
```

## Results

Figures from the schematic, from the CI run of commit d227c83 on 2026-12-21 (`.ci/run` on a fresh clone, SIGNOFF OPEN for signoff/lasmir.toml and SIGNOFF PASS for signoff/lasmir_stage1.toml), unless the run column says otherwise. The stage 1 core is drawn, but the converter benches run its schematic (see Design). The limits are those of the specification, and the converter benches run at the settings of doc/convergence.md. The rows marked "local CI run of e67cb2e" come from `.ci/run` on a fresh clone of commit e67cb2e (2026-12-21, empty HOME, copy of shared/ beside it), which ended with exit status 2 after 106 minutes on two items that are mended or listed since: the power bench at tt had not ended after signoff's default 30 minutes, so active power gave no figure there (the bench now has 120 minutes), and the model's planted circuit fault could not count as caught because its row already fails at ss (now on the pending list). Every other figure of that run is in doc/datasheet.md, generated from its tables; wake-up read 619.6, 619.9 and 619.5 ns, power-down 0.013, 0.020 and 1.12 uA, droop 0.081, 0.065 and 0.163%, and the phase margins 74.5, 86.3, 73.8 deg (follower) and 83.7, 93.0, 83.3 deg (integrator) at tt, ss and ff, as in the run of d227c83.

| figure | tt | ss | ff | limit | source | run |
|---|---|---|---|---|---|---|
| static transfer, error after one common offset (function_typical, function) | 0.025 LSB | 0.067 LSB | 0.025 LSB | 0.3 LSB | schematic | CI run |
| static transfer, best-fit error (static_transfer) | 0.029 LSB | 0.058 LSB | 0.025 LSB | 0.3 LSB | schematic | CI run |
| effective residual offset c over the five intervals | 0.52 to 0.56 unit | 0.38 to 0.45 unit | 0.52 to 0.54 unit | plan: 0.15 to 0.7 | schematic | CI run |
| V1 beyond VT, largest over the intervals (project row stage1_range) | 0.95 unit | 0.72 unit | 1.13 units | 2 units | schematic | CI run |
| tap delay in the converter | 106.8 ps | 163.3 ps | 94.7 ps | | schematic | CI run |
| unit step on C1, and VT | 18.5 mV, 2.50 units | 23.0 mV, 1.81 units | 18.8 mV, 2.68 units | | schematic | CI run |
| active power, transistors only | 1.428 mW | | | 1.5 mW | schematic | CI run |
| power-down current | 0.015 uA | 0.019 uA | 1.12 uA | 10 uA | schematic | CI run |
| integrator droop per cycle | 0.081% | 0.065% | 0.163% | 5% of the unit | schematic | CI run |
| integrator droop per cycle, core alone | 0.119% | 0.105% | 0.150% | 5% of the unit | extracted | signoff/lasmir_stage1.toml, run of 2026-12-22 |
| stage 1 comparators, largest offset from the reference (project row comparator_offset) | 1.66 mV | 1.56 mV | 2.92 mV | 8 mV | extracted | signoff/lasmir_stage1.toml, run of 2026-12-22 |
| smallest gap between the thresholds of L, M and H (comparator_order) | 36.0 mV | 33.0 mV | 39.0 mV | at least 20 mV | extracted | signoff/lasmir_stage1.toml, run of 2026-12-22 |
| CMP1 to settled D1 selects (select_settle) | 1.96 ns | 4.47 ns | 1.44 ns | 5.1 ns | extracted | signoff/lasmir_stage1.toml, run of 2026-12-22 |
| stage 1 leak with the pump firing (project row pump_leak) | +0.050% | -0.080% | -0.172% | within 1% | schematic | CI run |
| follower phase margin | 74.5 deg | 86.3 deg | 73.8 deg | 60 deg | schematic | CI run |
| integrator phase margin | 83.7 deg | 93.0 deg | 83.3 deg | 60 deg | schematic | CI run |
| wake-up, ENABLE to first valid code | 619.6 ns | 620.0 ns | 619.4 ns | 1000 ns | schematic | CI run |
| residual gain match, without mismatch | +0.25% | no figure (bench miss) | +0.34% | 5% over 16 samples | schematic | make gain, 2026-12-21, commit 140e0b5 |
| residual gain match, without mismatch, drawn core (residual_gain of the drawn core) | +4.52% | -1.86% | +12.00% (miss) | 5% | extracted | signoff/lasmir_stage1.toml, run of 2026-12-22 |
| in-band time error, worse of 8.0 and 8.48 tap delays (inband_error) | 0.35 ps | 0.61 ps (miss) | 0.41 ps | 0.5 ps rms | model, schematic block runs | local CI run of e67cb2e |
| in-band time error at 8.48 tap delays | 0.14 ps | 0.17 ps | 0.14 ps | stretch 0.2 ps rms | model | local CI run of e67cb2e |
| model's mean codes against the transistors' (model_agreement) | 0.25 LSB (miss) | 0.25 LSB (miss) | 0.21 LSB (miss) | 0.15 LSB | model against schematic | local CI run of e67cb2e |
| static transfer in the local CI run of e67cb2e: error after one common offset, best-fit error, V1 beyond VT, offset c | 0.033 LSB, 0.017 LSB, 0.96 unit, 0.51 to 0.56 unit | 0.050 LSB, 0.050 LSB, 0.72 unit, 0.38 to 0.45 unit | 0.058 LSB, 0.050 LSB, 1.12 units, 0.51 to 0.55 unit | 0.3 LSB, 0.3 LSB, 2 units | schematic | local CI run of e67cb2e |
| delay-line jitter, 16 units (estimate from .noise) | 92 fs | 125 fs | 104 fs | not a row | schematic | benches/noise_delay.sp, local CI run of e67cb2e |
| output path logic bench failures, unknown outputs after reset | 0, 0 | | | 0, 0 | RTL around the model | local CI run of e67cb2e |
| output path setup and hold slack, slow and fast corners, 5% derate; route violations | 3.03 ns, 0.21 ns; 0 | | | 0 ns, 0 ns; 0 | routed netlist (sky130hd) | local CI run of e67cb2e |

At every corner the 24-code means lie within 0.07 LSB of a line of slope 1, and stage 1 stays within its range: L never fired. The offset c lies inside the plan's range at every corner and interval on the transfer bench's scale, which counts the residual from the mid-supply crossings of T1 and FBI. Counted from where tap 8 crosses its complement, which is where the flops decide (aperture within 0.03 tap), the stage 1 block deck reads 0.055, -0.12 and 0.10 unit at tt, ss and ff (local CI runs of 90ad627 and e67cb2e), and the model's mean codes put the converter's about 0.25 unit above the deck's at tt. The pump switches were made small, which brought the stage 1 leak at ff from -1.06% to -0.17% and raised c, and path B's P0 extra delay, two inverters after FBI, gave way to a gate load on LF (doc/design_notes.md, Stage 1). The residual gain row's 16 mismatch samples on the schematic core are out of CI (see Simulation settings and cost). On the drawn and extracted core, one sample without mismatch, the residual gain error reads +4.52%, -1.86% and +12.00% at tt, ss and ff (signoff/lasmir_stage1.toml, run of 2026-12-22), so the row fails on the extracted core at ff; the schematic core reads +0.25% and +0.34% at tt and ff. The extracted core alone has an area of 24,635 um2 and 1,057 fF of wiring, and its zero pair steps V1 by 3.16, 0.43 and 3.11 mV at tt, ss and ff (same run); at tt it stepped 2.08 mV before the comparators were shielded, a shift that is not traced (doc/layout.md, Results).

The supply current by block at tt, 1.8 V, 27 C while converting at 8.48 tap delays (benches/block_current.py, CI run), and at ff, 1.98 V, 125 C powered down:

| block | active, tt (uA) | powered down, ff (uA) |
|---|---|---|
| sequencer | 51.7 | 0.18 |
| delay line and replica | 198.1 | 0.07 |
| sampler flops | 91.3 | 0.08 |
| edge select | 39.5 | 0.03 |
| bias and references | 73.1 | 0.22 |
| stage 1 | 141.0 | 0.20 |
| stage 2 | 198.6 | 0.34 |
| total | 793.3 (1.428 mW) | 1.12 |

The output path is co-simulated and draws no current in these figures. With the extracted stage 1 core in place of its schematic, the power bench reads 835.4 uA, 1.504 mW at tt, above the specification's 1.5 mW: stage 1 draws 177.5 uA against 141.0 uA with the schematic core, whose inner nets carry no wiring (benches/block_current.py power, run of 2026-12-22, extracted core). With its synthesized netlist on the kit's cells (`make power-cells`, runs of 2026-12-21, schematic) it draws 39.8 uA converting at tt, the sequencer 6.5 uA more for OCLK's load, and the macro 840.1 uA (1.512 mW), above the specification's 1.5 mW. Powered down at ff it draws 0.23 uA of 1.35 uA.

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| REF | input | start edge and conversion clock, 41 MHz, rising edge, duty cycle near 50% |
| FB | input | stop edge, rising, 0 to 16 tap delays after REF |
| CLK4 | input | sequencing clock, 164 MHz, rising edges within 0.5 ns of REF's |
| ENABLE | input | high converts; low powers down, holds VALID low and DOUT at zero, and is the only reset of the sequencer's wake count and of the output path, so it must stay low until VDD is within 1.62 to 1.98 V |
| IBIAS | input | 10 uA sourced into the pin; clamped to VSS while ENABLE is low, so a source left on flows to VSS and is not counted in the power-down current |
| DOUT[5:0] | output | two's complement code in coarse LSB, one per REF period |
| VALID | output | high once the loops and the pipeline have refilled after ENABLE |

## Using it

Two commands do all the set-up on a fresh machine with the tools below:

```
make sim CORNER=ss VDD=1.62 TEMP=-40   # whole converter on transistors: static transfer and wake-up
make test                              # unit tests, then signoff run on every configuration in signoff/
```

`make sim` defaults to tt, 1.8 V and 27 C and writes build/sim/CORNER_VDDV_TEMPC/summary.txt. It refuses an unknown corner, a supply outside 1.62 to 1.98 V and a temperature outside -40 to 125 C before it simulates anything. `make layout` draws the stage 1 core with Magic (build/layout/stage1_core.gds) and runs DRC, LVS and extraction through signoff/lasmir_stage1.toml. `make model-fft CORNER=ss` runs the model's block decks at the corner's own supply and temperature, then the real-number model for 65,536 cycles at 8.0 and 8.48 tap delays, and prints the in-band error with every parameter and its unit (build/model_fft/CORNER/model_fft.txt). `make datasheet` writes doc/datasheet.md and its plots from the last sign-off run in build/signoff. `make logic` runs the output path's logic bench and reset test in Icarus, and `make flow` the output path through the kit's stock OpenROAD flow.

Longer runs stay out of CI and record their results:

| target | what it runs | cost |
|---|---|---|
| `make convergence` | the converter deck at the benches' settings against reltol 1e-4 without bypass, at tt and ff (doc/convergence.md) | about an hour of one core |
| `make tap-sweep` | the transfer bench at ten intervals from 7.6 to 9.1 tap delays at tt, across both code boundaries of a tap (doc/tap_sweep.md) | about five hours of one core |
| `make crossed-corners` | each block's shortest bench at the crossings of the ranges (doc/crossed_corners.md) | about 15 minutes |
| `make gain CORNER=tt` | the residual gain bench, one sample without mismatch | about 9 minutes of one core |
| `make late-flop CORNER=tt` | the edge select with flop 8 on its tap boundary, then left unclocked: how long B stays alone | about 10 minutes of one core |
| `make model-review` | model_fft at tt, ss and ff, then the model with stage 2's sign reversed at ss, stage 2's input offset swept at ff and the interval swept over one tap at tt (doc/design_review.rst, rows 4 and 5) | about 40 minutes of two cores |
| `make power-cells CORNER=tt` | the power and power-down benches with the output path synthesized onto the kit's cells | about 70 minutes of one core at tt and 2.7 GB |

The project needs these tools: ngspice (45, with KLU and d_cosim), xschem, Magic, Netgen, KLayout, Icarus Verilog, Python 3 with numpy and pytest, the SKY130 kit under PDK_ROOT, and `signoff`, the sign-off command installed on the machine. `signoff run signoff/lasmir.toml` judges every row of the specification, and `signoff run signoff/lasmir_stage1.toml` the drawn stage 1 core on its own. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which `make test` prints.

## Design

The blocks, their ports and the conversion-cycle timing are in doc/blocks.md. Leaf cells are xschem schematics in xschem/, netlisted by `make netlist` with the kit's xschemrc. The levels above them (delay line, stage 1, stage 2, sequencer, top) are hand-written SPICE in spice/. The output path is rtl/lasmir_out.sv. In the transistor benches it is co-simulated through ngspice's d_cosim with Icarus, so its current is not in the power and power-down figures.

Stage 1 has three comparators on V1: M at VREF, H at VREF + VT and L at VREF - VT, with VT taken from the VREF string (46 mV at 1.8 V, 2.7 units at tt). D1 runs from -1 to 2 and is decoded once, M first, into four one-hot selects that choose the P2 pair's B leg from tap 7, 8, 9 or 10 and also enter the output path, so a bubble is read the same way by both. A one-bit stage 1 accepted only 0 to 1 unit of effective residual and wound up wherever the constant charges pushed the residual out of that range; the effective residual now has an offset c of 0.38 to 0.56 unit over the corners and a range of 0 to 2 units.

Three changes to the plan came out of the circuit. Stage 2's bipolar unit pump makes a two-unit step between its decisions, so D2 is weighed by 4 in the recombination, not 2, and the coarse code and D1 wait two captures for the D2 that carries their error (doc/design_notes.md, Recombination). Pump 2 dumps into a follower of VREF rather than into VREF itself. The edge select's shared nodes are driven through transmission gates, because NMOS passes could not restore them high at ss, 1.62 V, -40 C and the P2 pair never fired there.

The stage 1 core (detector, pump, C1 and comparators L, M and H) is one xschem cell, xschem/stage1_core, whose detector and comparator are drawn from gate cells. layout/stage1_core.tcl draws it with the kit's Magic device generators, the detector by hand as blocks of device columns with its two flops mirrored, each comparator by hand as one mirror-symmetric block, and doc/layout.md has the floorplan, the matching order and the checks. The layout is DRC and LVS clean, and the extracted core meets the droop row at every corner. The converter benches still run the schematic core, because on the extracted core the offset c rises by about 0.7 unit at tt and ff (doc/design_notes.md, Stage 1 core schematics and layout), and path B's P0 delay has to be set on the extracted core first.

The pump switches are small (UP pair pfet_01v8 L 0.15 W 3, DN pair W 1), since their V1-dependent gate charge is what leaked C1 with the pump firing. A sampler flop that resolves after tap k+8 has passed no longer leaves B alone until RST1: in P0 a late edge sensed on B drives A, which bounds the pulse to about two tap delays (benches/review/late_flop.sp, `make late-flop`).

The real-number model (model/lasmir_model.sv, doc/model.md) runs one conversion per REF edge in Icarus with the output path's RTL. Its parameters come from block decks that benches/model_fft.py and the transfer bench run at their corner: the stage 1 deck for the tap, the unit U1, the gain error and the offset c, a bisection of a sampler flop's aperture, the leak deck, stage 2's block deck for U2, Cs/Cf and its constant, and .noise decks for the pump's current noise and the noise sampled on Cs. The in-band rows are judged on it, and the transfer bench compares its mean codes with the transistors'. The output path goes through the kit's stock OpenROAD flow on sky130hd (flow/, `make flow`) at the slow and fast corners with a 5% derate, and its logic bench and reset test run it around the model in Icarus (benches/logic.py).

The design review of the plan and the tests or runs that cover each finding are in doc/design_review.rst. Design failures met while building, with cause and fix, are in doc/design_notes.md. The leaf schematics were first written as text from device lists by short scripts that are not kept. They are now drawn to be read and are maintained as schematics (doc/schematics.md).

## Simulation settings and cost

The converter benches run at reltol 1e-3 with device bypass and KLU (benches/converter.inc.sp); the wake-up bench adds reltol 3e-3, since its figure is VALID's rise, and the power benches solve with Sparse 1.3, with which their split-supply deck finds its operating point. doc/convergence.md keeps the converter deck at these settings against a reference at reltol 1e-4 without bypass, at tt and ff: all runs take the same D1 decisions, and the per-event steps of V1 differ by up to 0.067 unit at tt and 0.084 unit at ff, against the 0.02 unit that the plan asks. Reltol 3e-4 reaches 0.015 unit at tt and 0.027 unit at ff at 1.5 to 1.7 times the cost, so the settings are not shown converged, and the pending list says so. These comparisons were run on commit 06197cb, before the pump switches, path B's P0 delay, the late-flop bound and the sequencer changed, and were not repeated on the current circuit.

The whole converter has 2,043 transistors (scripts/device_count.py). A converter cycle at tt costs 37.7 s of one core at reltol 1e-3 and 60.9 s at 3e-4 (four cycles at 8.48 tap delays, runs of 2026-12-21 with 2,029 transistors and other simulators on the machine), against the plan's 30 s at converged settings. Device loading is 73% of the analysis, and the cost follows the transistor count, because the kit's transistor subcircuit copies its 48 bin models into every instance (about 1 MB and 1.7 GB a run). A cycle has about 1,070 accepted time points at 1e-3, about 800 of them in the four edges of the delay line (launch and return in P0 and P2). Cheaper dummy loads and a P2 launch stopped after tap 16 saved nothing (doc/design_notes.md, Simulation cost).

The CI run of commit d227c83 (`.ci/run` on a fresh clone beside a copy of shared/, with an empty HOME, on this 8-core machine, 2026-12-21) took 71 minutes and ended with exit status 0: SIGNOFF OPEN for signoff/lasmir.toml, where everything that failed is on the pending list, and SIGNOFF PASS for signoff/lasmir_stage1.toml. The simulators' CPU, sampled every 30 s, came to about 375 core-minutes, of which about 15 belong to two single-core runs outside CI (the crossed corners and the late-flop bench) that shared the machine in the first 12 minutes. Up to 15 simulators ran at once and at least 3.3 GB stayed free. The fifth transfer interval at tt started last and ran alone for the last 13 minutes or so.

The project's CI failed on commit 326ae4e after 6,256 s (exit status 2); the part of its output on record shows SIGNOFF PASS for the stage 1 core but not which item of signoff/lasmir.toml failed. The local CI run of commit e67cb2e (`.ci/run` on a fresh clone beside a copy of shared/, with an empty HOME, on this 8-core machine, 2026-12-21 14:48 to 16:35) took 6,369 s, 106 minutes, and ended with exit status 2 on the power bench's time-out at tt and the model fault's verdict, both mended or listed since (see Results); the power bench's time-out fits the project CI's failure on 326ae4e, which ran the same scheduling. The machine's busy CPU over the run (/proc/stat) came to 761 core-minutes of 861, with up to 18 simulators at once and at least 1.8 GB free. The converter benches' second round of intervals (11.25 and 14.5 tap delays at each corner) started after 62 minutes and ended the run. The change since that run gives the power benches 120 minutes: run alone on this machine afterwards, the power bench at tt took 1,377 s of one core and read 1.426 mW (benches/block_current.py power, 2026-12-21, schematic), so beside the converter benches it needs more than the default 30 minutes.

The local CI run of commit 5ed2b04 (`.ci/run` on a fresh clone beside a copy of shared/, with an empty HOME, on this 8-core machine, 2026-12-22 04:07 to 05:00) took 3,208 s, 53 minutes, and ended with exit status 0: SIGNOFF OPEN for signoff/lasmir.toml, where everything that failed is on the pending list, and SIGNOFF PASS for signoff/lasmir_stage1.toml, the two side by side. The machine's busy CPU over the run (/proc/stat, sampled every 30 s) came to 385 core-minutes, with up to 18 simulators at once and at least 1.9 GB free. Every figure of signoff/lasmir.toml equalled that of the local CI run of e67cb2e, and the active power read 1.426 mW.

The local CI run of commit 06f7dc2 (`.ci/run` on a fresh clone beside a copy of shared/, with an empty HOME, on this 8-core machine, 2026-12-22 21:46 to 23:31) took 6,300 s, 105 minutes, and ended with exit status 0: SIGNOFF OPEN for both configurations, where everything that failed is on the pending list (for the drawn core, residual_gain at ff). The machine's busy CPU over the run (/proc/stat, sampled every 30 s) came to 784 core-minutes, with up to 18 simulators at once and at least 1.6 GB free; the transfer bench's second round of intervals started after 60 minutes and ended the run, so the run stays well short of the 120 minutes allowed but far above the 30 aimed at. Every figure of signoff/lasmir.toml equalled that of the local CI run of 5ed2b04. The run before it, on aaef305, was stopped after 33 minutes, once its comparator bench at tt had passed signoff's default 30 minutes beside the converter benches; the drawn core's comparator and gain benches now get 120 minutes.

| bench | work in CI | plan's budget (core-minutes) |
|---|---|---|
| transfer | 3 corners x 5 intervals x 30 cycles at reltol 1e-3, and a tap-delay run each | 285 |
| wakeup | 3 corners x 51 cycles at reltol 3e-3 | 60 |
| gain | the 16 mismatch samples not in CI (9 minutes a sample at reltol 1e-4); the drawn core's configuration runs one sample without mismatch at each corner, 7 to 13 minutes of one core each | 50 |
| power, power-down | 10 cycles at tt, 8 cycles at each corner | 15 |
| droop, leak, stability | short decks at each corner | 20 |
| model_fft | 3 corners x 7 block decks (the stage 1 deck at reltol 1e-4 about 9 minutes) and 2 model runs of 65,736 cycles | not in the plan's table |
| transfer's model runs | the same block decks, run once for both benches at a corner (build/shared_runs), and 5 short model runs each | not in the plan's table |
| comparator | stage 1 with the extracted core at 3 corners, 74 to 79 cycles of threshold sweep and 12 of settling at reltol 1e-4, 5 to 9 minutes of one core each | not in the plan's table |
| fault pump2_ota_bias | the patched stage 2 deck and 2 model runs at each corner, about a minute of one core each | not in the plan's table |
| logic, flow | Icarus about a minute; the stock flow about 4 minutes on 2 cores | not in the plan's table |
## Status

The whole converter converts at tt, ss and ff on the schematic: the function, static transfer, wake-up, active power, power-down, droop, stability, pump leak and stage 1 range rows are met at every corner where they apply. The stage 1 core is drawn, passes DRC and LVS and meets the droop row extracted, but on the extracted core the offset c would lie near 1.1 unit at tt and ff, so the rows that the specification judges on an extracted stage 1 are judged here on the schematic. Its comparators meet the project's rows extracted: every threshold lies within 2.9 mV of its reference, and the D1 selects settle at most 4.47 ns after CMP1, at ss (benches/comparator.py). Its residual gain error, one sample without mismatch, reads +4.52% at tt, -1.86% at ss and +12.00% at ff (benches/gain_core.py, run of 2026-12-22): the row fails on the extracted core at ff.

The real-number model, its model_fft bench, the output path's logic bench, reset test and stock flow are built. The in-band row is met on the model at tt and ff (0.35 and 0.41 ps) and missed at ss (0.61 ps), each at 8.0 tap delays, where the sine crosses a tap boundary and the residual gain error of the stage 1 block deck leaves a step at every code change; inside the tap the model reads 0.14 ps (doc/design_notes.md, Model and its block runs). The model's mean codes lie 0.25 LSB below the transistors' at tt, an offset common to every interval, because the stage 1 block deck clocks two sampler flops on FBI where the converter clocks sixteen; with sixteen the deck's c closes most of the gap, but its gain error then puts the model's in-band error at tt to 0.74 ps, so both rows wait on the residual gain. The model's planted circuit fault, pump 2 biased from the OTA's line, runs in CI: the block decks run once for model_fft and the transfer bench's model at a corner (build/shared_runs), and a fault's copy of the build keeps them, so only the patched stage 2 deck runs again (the faults check took 119 s in the local CI run of e67cb2e). signoff does not count it as caught while inband_error fails at ss without it, so it stands on the pending list. doc/datasheet.md is generated from the tables of the local CI run of 06f7dc2 (`make datasheet`). The power benches in CI still co-simulate the output path, which on the kit's cells puts the active power at 1.512 mW.

Not met, and on the pending list: the residual gain row, which fails on the extracted core at ff (+12.00% against 5%, one sample without mismatch in signoff/lasmir_stage1.toml) and whose 16 mismatch samples on the schematic, at about 9 minutes of one core each, are left out of CI, the in-band row at ss and the model's agreement. Also open: the converter settings are not shown converged to 0.02 unit per event, a converter cycle costs 38 to 61 s of one core against 30 s, the converter benches do not yet run the extracted core, the review runs at ss and ff, and two stage 2 misses at crossed corners. The active power reads 1.428 mW with the output path co-simulated, as CI judges it, 1.512 mW with the output path on the kit's cells and 1.504 mW with the extracted stage 1 core, both above the specification's 1.5 mW; the plan's 1.15 mW without the output path (pump 2, Cs and Cf at half scale) is not built.

Four planted faults are in CI: pump 1 dumping into VREF, which pump_leak catches (with it the row read -1.93%, -1.79% and -4.06% at tt, ss and ff in the CI run of d227c83, and the same in a run of the faults alone on 2026-12-21), a C1 unit left as a dummy in the layout script, which LVS catches, the output path's LAG set to 1, which the logic bench catches with 1,704 failures, and pump 2 biased from the OTA's line (tests/faults/pump2_ota_bias.patch), which puts the model's in-band error at 0.58, 1.11 and 2.26 ps at tt, ss and ff (signoff's faults check alone, 2026-12-21, schematic block runs) against 0.35, 0.61 and 0.41 ps without it; the last is not counted as caught while the row fails at ss (pending list).

FB swept across both code boundaries of one tap at tt kept every 24-code mean within 0.049 LSB of a line of slope 1, with stage 1 in range throughout (doc/tap_sweep.md, before this change).

The crossed-corner runs of the short benches (doc/crossed_corners.md, 2026-12-21) passed at 39 of 40 crossings. Stage 2 decided one D2 wrongly at ff, 1.98 V, -40 C on V2 1.78 mV below VREF, and at ff with high R and C its pump lowers V2 by only 3.5 mV a cycle, which the bench's verdict does not judge; the second was there before this change too. Both are on the pending list.

## Repository

| folder | content |
|---|---|
| xschem/ | leaf cells and the gate cells of the detector, comparator and edge select |
| layout/ | Magic script of the stage 1 core |
| spice/ | levels above the leaf cells |
| rtl/ | output path |
| model/ | real-number model of the converter and its bench |
| flow/ | stock OpenROAD flow of the output path: configuration, constraints and the script that reads its slacks |
| benches/ | sign-off benches and their drivers; benches/review/ has the block benches of the design review |
| lasmir/ | measurement and deck code of the benches |
| signoff/ | configurations of the converter and of the drawn stage 1 core, the copies of the locked limits, and the pending list |
| doc/ | block interfaces, model, design review, design notes, simulator settings, layout, leaf schematics, crossed corners, tap sweep |
| scripts/ | design-time runner, the converter's convergence check, the crossed-corner runs, the difference-equation check of the recombination, the model's review runs, the datasheet generator and the netlist comparison of a redrawn cell |
| tests/ | unit tests of the measurements, drivers, model and datasheet, and the planted faults (tests/faults/) |
