# Simulator settings of the converter benches

The converter's state lives on C1, where a unit is about 17 mV at tt, and ngspice holds a node to reltol times its voltage. Every whole-converter bench therefore states its settings, and this note keeps one run of the converter deck at those settings against a reference of the same deck at reltol 1e-4 without bypass. The output path's XSPICE devices force trtol to 1 in every run.

| bench | settings |
|---|---|
| transfer, power, power-down | reltol 1e-3, bypass, KLU, 200 ps largest step (benches/converter.inc.sp) |
| wake-up | reltol 3e-3 on the same deck |
| gain (not in CI) | reltol 1e-4 without bypass |

## Converter deck against the reference

`make convergence` runs scripts/convergence.py: the interval deck of the transfer bench at 8.48 tap delays for 6.9 cycles, once at the bench settings and once at the reference, with the tap delay measured first. The step of V1 - VREF across the residual event (P0) is read from 0.5 ns before REF to 5.8 ns after it, and the removal step from there to 0.5 ns before the next REF. Run of 2026-12-20 on the schematic, with the machine fully loaded.

| corner | D1, bench and reference | P0 step difference (mV) | removal step difference (mV) | largest, in units | CPU a cycle, bench / reference |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 1 1 2 1 1 1 in both | 1.06 -0.56 -0.39 -0.01 -0.45 -0.58 | 0.51 0.00 0.14 -0.21 -0.64 | 0.062 | 85.6 s / 301.5 s |
| ff, 1.98 V, 125 C | 1 1 1 1 1 1 in both | -0.81 -0.57 -0.59 -0.80 -0.41 -1.11 | -0.26 -0.48 -0.06 -0.35 -0.73 | about 0.07 | 87.0 s / 311.4 s |

The units are the transfer bench's measured unit, 17.1 mV at tt (the reference run's own fit from its D1 = 1 and 2 events gave 16.8 mV); the ff unit is taken as the tt unit scaled by the tap delay, 13.7 mV. Both runs take the same decisions, but the steps differ by up to 0.06 to 0.08 unit, against the 0.02 unit that the plan asks. At ff the residual step of the bench runs 0.4 to 1.1 mV below the reference's in every cycle, which acts as a shift of the offset c by about -0.05 unit and drops out of both transfer figures, since they remove one common offset. The transfer figure itself was not run at the reference settings (five intervals of 38 cycles cost about 16 hours of one core there). The settings are therefore not shown converged to the plan's tolerance, and the pending list carries it.

The CPU times above were taken with twelve simulators on the eight cores. A run of the same deck with about five simulators on the machine took 45 s a cycle (9.9 cycles at 8.48 taps, 446 s of analysis), and the first circuit's reltol 1e-3 run was quoted at 64 s a cycle, so the cost depends strongly on the load.

## Wake-up

The wake-up record (51 cycles from ENABLE at 10 ns, FB at 8.48 measured tap delays) at tt gave 619.5 ns at reltol 3e-3 in 2,171 s of analysis, and 619.5 ns at reltol 1e-3 in 3,524 s (runs of 2026-12-20, schematic, machine loaded). The figure is VALID's rise in both, because V1 and V2 stayed in their bands from HOLD's end on. The V1 samples themselves differ: at 3e-3 V1 drifted steadily from -9 to -40 mV after HOLD fell, while at 1e-3 it moved between -15 and +2 mV with D1 = 2 every few cycles, which again shows the looser tolerance adding charge to C1. The wake-up bench therefore keeps 3e-3 for its figure only, and no V1 figure is taken from it. The ff comparison was not run.
