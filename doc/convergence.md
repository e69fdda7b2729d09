# Simulator settings of the converter benches

The converter's state lives on C1, where a unit is about 17 mV at tt, and ngspice holds a node to reltol times its voltage. Every whole-converter bench therefore states its settings, and this note keeps runs of the converter deck at those settings against a reference of the same deck at reltol 1e-4 without bypass. The output path's XSPICE devices force trtol to 1 in every run.

| bench | settings |
|---|---|
| transfer, power, power-down | reltol 1e-3, bypass, KLU, 200 ps largest step (benches/converter.inc.sp) |
| wake-up | reltol 3e-3 on the same deck |
| gain (not in CI) | reltol 1e-4 without bypass |

## Converter deck against the reference

The deck is the transfer bench's interval deck at 8.48 tap delays, 6.9 cycles, with FB placed from the tap delay measured in the same run (`make convergence` runs scripts/convergence.py). The step of V1 - VREF across the residual event (P0) is read from 0.5 ns before REF to 5.8 ns after it, and the removal step (P2) from there to 0.5 ns before the next REF. The runs below were made on 2026-12-20 on the schematic of commit 06197cb, with the same deck text at each setting and only the `.options` line changed. Every run took the same D1 decisions (1 in all six cycles). Units are the transfer bench's measured units of the CI run of commit 356ef4e, 17.4 mV at tt and 15.8 mV at ff.

| corner | settings | largest P0 difference | largest P2 difference | largest, in units | CPU a cycle |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | reltol 1e-3, bypass (the benches) | 1.16 mV | 0.97 mV | 0.067 | 41 s |
| tt | reltol 5e-4, bypass | 0.30 mV | 0.61 mV | 0.035 | 57 s |
| tt | reltol 3e-4, bypass | 0.15 mV | 0.26 mV | 0.015 | 69 s |
| tt | reference | | | | 142 s |
| ff, 1.98 V, 125 C | reltol 1e-3, bypass (the benches) | 1.32 mV | 0.70 mV | 0.084 | 79 s |
| ff | reltol 3e-4, bypass | 0.25 mV | 0.42 mV | 0.027 | 120 s |
| ff | reference | | | | 246 s |

The CPU times depend strongly on the machine's load, because the runs are limited by memory bandwidth: the tt runs shared the machine with three to five other simulators, the ff runs with seven to ten. Ratios within one corner are the fair comparison.

At the benches' settings the per-event steps differ from the reference by up to 0.08 unit, against the 0.02 unit that the plan asks, and the residual step is low by 0.6 to 1.3 mV in every cycle at both corners, which acts as a small shift of the offset c and drops out of both transfer figures. Reltol 3e-4 meets 0.02 unit at tt and misses it at ff (0.027), at 1.5 to 1.7 times the cost of 1e-3. Moving the transfer bench there would add about 30 minutes to CI, so the benches stay at 1e-3 until a cheaper circuit pays for the tighter setting, and the pending list carries the gap. The transfer figure itself was not run at the reference settings (five intervals of 30 cycles cost about 6 hours of one core there, per corner).

An earlier comparison in this note used a reference recorded before the edge select's transmission gates were added. Against the new reference the old one differs by 3 mV in every P0 step, so its figures were dropped.

## Wake-up

The wake-up record (51 cycles from ENABLE at 10 ns, FB at 8.48 measured tap delays) at tt gave 619.5 ns at reltol 3e-3 in 2,171 s of analysis, and 619.5 ns at reltol 1e-3 in 3,524 s (runs of 2026-12-20, schematic, machine loaded). The figure is VALID's rise in both, because V1 and V2 stayed in their bands from HOLD's end on. The V1 samples themselves differ: at 3e-3 V1 drifted steadily from -9 to -40 mV after HOLD fell, while at 1e-3 it moved between -15 and +2 mV with D1 = 2 every few cycles, which again shows the looser tolerance adding charge to C1. The wake-up bench therefore keeps 3e-3 for its figure only, and no V1 figure is taken from it.

At ff, 1.98 V, 125 C the same record gave 619.5 ns at reltol 3e-3 in 1,302 s of one core and 619.4 ns at reltol 1e-3 in 1,955 s (runs of 2026-12-21 on commit dae2d33, schematic, three to eight simulators on the machine). Again both figures are VALID's rise. At 3e-3 V1 settled 23 to 27 mV below VREF and stayed there, while at 1e-3 it climbed from -14 to +3 mV over nine to eleven cycles and dropped back as H removed a second unit. V2 ran alike in both. No wake-up run at reltol 1e-4 was made, at either corner.
