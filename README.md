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

Figures from the schematic (no block is drawn yet), each from the run named beside it. The limits are those of the specification.

| figure | value | limit | corner | source | run |
|---|---|---|---|---|---|
| static transfer, error after one common offset (function_typical, function) | 0.217 / 0.317 / 0.167 LSB; ss not met | 0.3 LSB | tt / ss / ff | schematic | CI run |
| static transfer, best-fit error (static_transfer) | 0.146 / 0.333 / 0.154 LSB; ss not met | 0.3 LSB | tt / ss / ff | schematic | CI run |
| tap delay in the converter | 109.4 / 163.3 / 89.3 ps | | tt / ss / ff | schematic | CI run |
| active power, transistors only | 1.382 mW | 1.5 mW | tt | schematic | CI run |
| power-down current | 0.126 / 0.0024 / 58.3 uA; ff not met | 10 uA | tt / ss / ff | schematic | CI run |
| integrator droop per cycle | 0.115 / 0.071 / 0.012 % of the unit | 5% | tt / ss / ff | schematic | CI run |
| stage 1 leak with the pump firing (project row pump_leak) | -0.092 / -0.117 / -0.516 % a cycle | within 1% | tt / ss / ff | schematic | CI run |
| follower phase margin | 74.7 / 85.3 / 74.1 deg | 60 deg | tt / ss / ff | schematic | CI run |
| integrator phase margin | 83.8 / 100.1 / 83.4 deg | 60 deg | tt / ss / ff | schematic | CI run |
| wake-up, ENABLE to first valid code | 619.5 / 619.8 / 619.4 ns | 1000 ns | tt / ss / ff | schematic | CI run |
| residual gain match, 16 mismatch samples | not met: 13 of 48 samples give a figure (12 at tt, 1 at ff), from 1.7% to 91% | 5% | tt, ss, ff | schematic | CI run |
| in-band time error | not built (needs the model) | 0.5 ps rms | | | |
| model agreement | not built | 0.15 LSB | | | |

The CI run is `.ci/run` on a fresh clone of commit 0f9ddfa, on this 8-core machine, on 2026-12-20; it took 82 minutes. At ss, 1.62 V, -40 C the function and static-transfer rows are not met: stage 1 winds up at 11.25 and 14.5 taps (V1 - VREF reaches 0.84 V), so those codes are coarse only, and the wake-up figure there reads a converter in that state. Power-down at ff is 58 uA against 10 uA, and the gain bench mostly fails to find its k = 8 cycle or both values of D1. These rows are on the pending list with the other open rows.

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| REF | input | start edge and conversion clock, 41 MHz, rising edge, duty cycle near 50% |
| FB | input | stop edge, rising, 0 to 16 tap delays after REF |
| CLK4 | input | sequencing clock, 164 MHz, rising edges within 0.5 ns of REF's |
| ENABLE | input | high converts; low powers down, holds VALID low and DOUT at zero |
| IBIAS | input | 10 uA sourced into the pin |
| DOUT[5:0] | output | two's complement code in coarse LSB, one per REF period |
| VALID | output | high once the loops and the pipeline have refilled after ENABLE |

## Using it

Two commands do all the set-up on a fresh machine with the tools below:

```
make sim CORNER=ss VDD=1.62 TEMP=-40   # whole converter on transistors: static transfer and wake-up
make test                              # unit tests, then signoff run on every configuration in signoff/
```

`make sim` defaults to tt, 1.8 V and 27 C and writes build/sim/CORNER_VDDV_TEMPC/summary.txt. It refuses an unknown corner, a supply outside 1.62 to 1.98 V and a temperature outside -40 to 125 C before it simulates anything. `make layout`, `make model-fft` and `make datasheet` are not built yet and say so.

Longer runs stay out of CI and record their results:

| target | what it runs | cost |
|---|---|---|
| `make convergence` | the converter deck at the benches' settings against reltol 1e-4 without bypass, at tt and ff (doc/convergence.md) | about an hour of one core |
| `make tap-sweep` | the transfer bench at eleven intervals from 7.9 to 9.1 tap delays at tt | about five hours of one core |
| `make crossed-corners` | each block's shortest bench at the crossings of the ranges (doc/crossed_corners.md) | about 15 minutes |
| `make gain CORNER=tt` | the residual gain bench, one sample without mismatch | about 9 minutes of one core |

The project needs these tools: ngspice (45, with KLU and d_cosim), xschem, Icarus Verilog, Python 3 with numpy and pytest, the SKY130 kit under PDK_ROOT, and `signoff`, the sign-off command installed on the machine. `signoff run signoff/lasmir.toml` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which `make test` prints.

## Design

The blocks, their ports and the conversion-cycle timing are in doc/blocks.md. Leaf cells are xschem schematics in xschem/, netlisted by `make netlist` with the kit's xschemrc. The levels above them (delay line, stage 1, stage 2, sequencer, top) are hand-written SPICE in spice/. The output path is rtl/lasmir_out.sv. In the transistor benches it is co-simulated through ngspice's d_cosim with Icarus, so until its synthesized netlist runs on the kit's cells, its current is not in the power and power-down figures.

Two changes to the plan came out of the first circuit. Stage 2's bipolar unit pump makes a two-unit step between its decisions, so D2 is weighed by 4 in the recombination, not 2, and the coarse code and D1 wait two captures for the D2 that carries their error (doc/design_notes.md, Recombination). Pump 2 dumps into a follower of VREF rather than into VREF itself.

The design review of the plan and the tests or runs that cover each finding are in doc/design_review.rst. Design failures met while building, with cause and fix, are in doc/design_notes.md. The leaf schematics were first written as text from device lists by short scripts that are not kept; they are maintained as schematics.

## Simulation cost

The whole converter has 1,921 transistors (scripts/device_count.py), against the plan's 1,100. The sampler flops (16 of 41) and the delay line with its replica and matched dummy loads (394) take more than half. One converter cycle costs about 32 s of one core at tt (ten cycles at 8.0 taps, run of 2026-12-20) in ngspice 45 with KLU, device bypass and the looser tolerances of benches/converter.inc.sp, and 40 to 55 s with the machine loaded, against the budget of 12 s. A two-cycle run at 8.0 taps at tt on 2026-12-20, profiled with ngspice's rusage, took 67 s of transient analysis: 1,597 time points, 330 of them rejected, 7,195 Newton iterations, and 49 s of the 67 in loading the device models, so nearly every transistor is evaluated at every iteration. Reading the netlist and expanding the kit's models adds 34 s to every run and the operating point 8 s. About two thirds of the time points come from the output path's input bridges, which stop the analog solver at every crossing of the flops' outputs; without the bridges the same options took 491 points, but V1 then left the fine-step answer by hundreds of millivolts, while with the bridges it stays within 17 mV of runs with a 10 ps maximum step and takes the same comparator decisions (the two 10 ps runs, with and without the bridges, differ by up to 11 mV from each other) (doc/design_notes.md, Whole converter). The CI run of commit 0f9ddfa took 82 minutes on 8 cores, and a second on commit 3a4f348, which changed only text, took 91 minutes with the same figures and verdict; most of it the fifteen 34-cycle transfer runs (two intervals of a corner side by side, so three rounds of about 26 minutes), the three 90-cycle wake-up runs and the 48 gain samples (about 3 minutes each on the loaded machine). signoff ran eight jobs at once, so up to 11 simulators ran together and at least 6.4 GB of the 24 GB stayed free. Counted from a sample of the running simulators every 30 s, the run used about 540 core-minutes, so a 2-core machine would need about four and a half hours, well over the 120-minute CI limit and the 200 core-minutes asked. Fewer flops and dummy loads, and a step control that does not lean on the bridges, are the next steps; the cost is on the pending list.

## Status

This is the first landing: the whole converter as first-cut transistors, with every transistor row of the specification run by a bench at tt, ss and ff, except active power, which the specification gives at tt alone. Nothing is drawn yet, so rows that the specification judges on an extracted stage 1 are judged here on the schematic, and the configuration's model kind notes it.

Not built yet, and on the pending list: the real-number model and its model_fft bench (so the in-band rows and the model's agreement have no figure), the output path's logic bench, reset test and flow, the stage 1 layout, and the four planted faults. Open design items, also on the list: stage 1's wind-up at ss, a pattern-dependent movement of path B's edge, the tap-boundary case of the second review, power-down current at ff, the gain bench's failures to measure, and the simulation cost.

The design review's table says which findings were run and with what result (doc/design_review.rst).

## Repository

| folder | content |
|---|---|
| xschem/ | leaf cells |
| spice/ | levels above the leaf cells |
| rtl/ | output path |
| benches/ | sign-off benches and their drivers; benches/review/ has the block benches of the design review |
| lasmir/ | measurement and deck code of the benches |
| signoff/ | configuration, the copy of the locked limits, and the pending list |
| doc/ | block interfaces, design review, design notes |
| scripts/ | design-time runner and the difference-equation check of the recombination |
| tests/ | unit tests of the measurements and drivers |
