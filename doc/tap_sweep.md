# FB swept across one tap

The effective residual of stage 1 must stay inside the range of D1 = -1 to 2 across the whole of every tap, so that no part of a tap is a dead band where stage 1 winds up and the code sticks. We swept FB over ten intervals at tt, 1.8 V, 27 C that cross both code boundaries of one tap. At tt the flops read 9 from about 7.65 to 8.6 tap delays, because the line's input gate is faster than the FB buffer and the flops decide where a tap crosses its complement.

Each interval ran benches/transfer.py on its own, at the converter settings (reltol 1e-3, bypass), with a 30-cycle record and the D2 window rule; the figures below come from one report over the ten records (runs of 2026-12-20, commit dd22f57, schematic). `make tap-sweep` runs the same intervals in one bench.

| interval (tap delays) | coarse code | D1 taken | 24-code mean | mean - interval | offset c (unit) | peak of V1 - VREF (units) |
|---|---|---|---|---|---|---|
| 7.6 | 8 | 1, 2 | 9.1667 | 1.567 | 0.58 | 3.61 |
| 7.7 | 9 | 0, 1 | 9.2500 | 1.550 | 0.52 | 2.47 |
| 7.8 | 9 | 0, 1 | 9.3333 | 1.533 | 0.57 | 2.34 |
| 7.9 | 9 | 0, 1 | 9.4583 | 1.558 | 0.56 | 2.44 |
| 8.2 | 9 | 0, 1 | 9.7917 | 1.592 | 0.56 | 2.51 |
| 8.5 | 9 | 1, 2 | 10.0417 | 1.542 | 0.56 | 3.50 |
| 8.7 | 10 | 0, 1 | 10.2500 | 1.550 | 0.48 | 2.42 |
| 8.75 | 10 | 0, 1 | 10.2500 | 1.500 | 0.54 | 2.48 |
| 8.8 | 10 | 0, 1 | 10.3333 | 1.533 | 0.54 | 2.47 |
| 9.1 | 10 | 0, 1 | 10.6667 | 1.567 | 0.55 | 2.40 |

After one common offset every mean lies within 0.049 LSB of a line of slope 1 (0.1 LSB asked), and the best-fit error is 0.044 LSB. V1 stayed within 0.99 unit beyond VT (VT is 2.62 units, the unit 17.6 mV). Across the boundary near 7.65 the code steps from 8 to 9 while D1 steps from 1 and 2 down to 0 and 1, and across the one near 8.6 the same happens from 9 to 10, so the mean moves smoothly through both. Four intervals had no window start with equal D2 ends within the record and took the D2 end term.

Only tt was swept. The sweep at ss and ff was not run.
