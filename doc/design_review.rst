Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand. A second review of the plan added two more cases, and building the first circuit added one. Rows 16 to 25 come from the review of the plan's second version, which added range to stage 1, and rows 26 and 27 from the drawn stage 1 core. Each row below gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it with its result. Figures are from the schematic unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix
     - test or run, result
   * - 1
     - With 4 retiming units the select of a late tap opens after its tap, and a gate fed by an unresolved flop passes the wrong tap.
     - serious
     - 8 retiming units and an 8-unit replica; gate k opens on Q(k) and QB(k+1), both low until resolved.
     - benches/review/edge_sweep.py at tt, FB stepped across taps 8 and 14 in 0.05-tap steps (42 points): every select opened at least 377 ps before its tap, and the A-to-B interval matched the residual within 0.0068 Td after one common offset. Run again at tt, ss and ff on commit 5073c74 (2026-12-21, schematic): selects at least 410, 536 and 392 ps before their taps, the interval within 0.0045, 0.0032 and 0.0026 Td of the residual, no thermometer fault.
   * - 2
     - Resets released one clock-to-output after the CLK4 edge that meets REF lose the early taps.
     - serious
     - Every P3 action ends at CLK4's falling edge at 21.35 ns.
     - benches/transfer.py at 1.5 taps at tt with CLK4 at -0.5, 0 and +0.5 ns against REF (--clk4-skew, runs of 2026-12-20, schematic): 24-code means of 3.000, 3.000 and 3.167, so no early tap was lost at either end of the allowed skew; the 0.17 LSB at +0.5 ns is one more -1/7 pair in the window of a code that sits on the tap-boundary case of row 13. The sequencer bench at tt (benches/review/sequencer.sp) puts the end of FRST at 22.27 ns and every other P3 action before it, 2.1 ns before REF. At ff (runs of 2026-12-21 on commit 5073c74) the means read 3.167 at -0.5 ns and 3.125 at +0.5 ns, against 3.125 without skew in the CI run, so no early tap was lost. At ss the bench gave no figure: alone, the 1.5-tap interval held a single D1 value, so the unit could not be fitted at -0.5 ns, and at +0.5 ns a logic level was still changing at one of the bench's sampling times.
   * - 3
     - Path B started before the FB buffer, so the window shifted by the buffer delay.
     - serious
     - Path B starts at FBI, the flops' clock net, through a replica loaded like the line.
     - benches/review/edge_sweep.py at tt, FB from 8.0 to 9.0 taps in 0.1-tap steps: fine slope 0.9975, step at the boundary -0.0022 LSB. Run again at tt, ss and ff on commit 5073c74 (2026-12-21, schematic): fine slope 0.9995, 0.9978 and 1.0008, step at the boundary -0.0003, -0.0011 and +0.0007 LSB. The whole-converter sweep across one tap (doc/tap_sweep.md) ran at tt only.
   * - 4
     - A stage 2 that only removes units rails, and a wrong sign doubles stage 1's error.
     - serious
     - Stage 2 samples -u1/2 and has a bipolar unit pump. The recombination weight follows from it (row 15).
     - The sign is set in stage 2 (doc/blocks.md, Signs) and its block bench showed D2 following V2 in 10 of 10 cycles at tt. scripts/model_review.py (`make model-review`, run of 2026-12-21, model with the ss parameters of benches/model_fft.py, quantization alone: noise, leak, gain error and constants off, Cs/Cf = 0.5 and U2 = U1) at 8.48 tap delays: as built, 0.028 ps in band and a D2 mean of 0.6241 against the 0.6241 that balances stage 2; with stage 2's sign reversed, 0.190 ps, because stage 1's error then doubles instead of cancelling.
   * - 5
     - Untrimmed offsets against a 9 mV margin rail a remove-only stage 2 on about 15% of parts.
     - serious
     - Bipolar stage 2 with a window of plus or minus one unit.
     - scripts/model_review.py (run of 2026-12-21, model with the ff parameters of benches/model_fft.py) at 8.48 tap delays, stage 2's input offset swept from -0.6 to +0.6 of stage 2's unit: 0.138 to 0.139 ps in band from -0.6 to +0.4 unit, with V2's peak between 1.28 and 2.06 units; at +0.6 unit stage 2 ran away (V2 peak 23.9 units) and the error rose to 0.183 ps. The window is asymmetric because the model's follower offset (+2.3 mV at ff) and stage 2's constant already take part of it. The mismatch run of V2's range is not made.
   * - 6
     - A charge equal in both pulses counts twice, so the gain error is three times the current mismatch.
     - serious
     - The P2 event fires every cycle, so constant charges become offsets and the gain is I_UP/I_DN; the gain figure is a ratio of increments.
     - Gain bench at tt without mismatch: -0.72% (benches/gain.sp, schematic). benches/review/gain_patch.py, with the UP source patched 1% wide on a copy (tests/faults/pump_up_1pct.patch): the figure moved by 10.6%, not 1% within 0.2%, so this run fails. The cause is path B's cycle-to-cycle edge movement (doc/design_notes.md, Whole converter) against residual points only 0.3 tap apart. The 16-sample gain bench at ss and ff runs in CI.
   * - 7
     - The in-band sum read the DC and the tone's skirt.
     - serious
     - Remove the mean and a least-squares 41 kHz sine before the Hann window.
     - Not run yet: belongs to the model_fft measurement, which is not built.
   * - 8
     - Gated pumps cannot settle in their window, and ungated ones overran the power.
     - serious
     - Pumps at 60 uA, always on, steered between C1 and a dump node; C1 = 0.25 pF.
     - benches/review/pump.sp: charge of a one-tap pair 5.94, 9.68 and 4.84 fC and of a zero pair 0.49, 1.05 and -0.17 fC at tt, ss and ff. A DC check gave UP and DN of 59.7 and 59.7 uA at tt, 61.0 and 59.7 uA at ss, 60.3 and 60.0 uA at ff, with V1 at VREF.
   * - 9
     - 1,500 transistors at 0.85 ms per transistor and nanosecond overran CI.
     - serious
     - About 1,100 transistors, five transfer runs side by side, short decks.
     - The whole converter has 1,921 transistors (scripts/device_count.py). Ten cycles at 8.0 taps at tt (run of 2026-12-20, with twelve other runs on the 8-core machine) took 358 s of one core's CPU time in all, of which reading the netlist and the kit's models and the operating point take about 42 s (from the profiled two-cycle run), so a cycle costs about 32 s of one core against the budget of 12 s; its transient analysis took 415 s of wall time on the loaded machine. What costs it is recorded in doc/design_notes.md. The whole CI run's time is in README.md.
   * - 10
     - The budgets used the typical unit at every corner.
     - minor
     - A per-corner table of unit, range and droop limit.
     - At 8.0 taps at tt (benches/transfer.py, run of 2026-12-20, schematic) V1 - VREF stayed between -46.1 and +9.6 mV once settled. A DC check of pump 1 at tt moved UP by at most 0.5% and DN by at most 0.1% with V1 from VREF - 0.2 V to VREF + 0.2 V, so at that point the pump gives its nominal unit. The per-corner table is not written yet: the corner runs belong to the work that closes the corners.
   * - 11
     - Decks that co-simulate the output path count none of its current.
     - minor
     - Its power and leakage are stated estimates until its synthesized netlist runs on the kit's cells.
     - benches/block_current.py --cells (`make power-cells`, runs of 2026-12-21, schematic): the output path draws 39.8 uA at tt and the macro 1.512 mW, above the 1.5 mW row, and 0.23 uA of 1.35 uA powered down at ff, 1.98 V, 125 C. The run costs 3.2 times the co-simulated one, so CI keeps the co-simulation, and the miss is on the pending list (output_path_power).
   * - 12
     - Stale codes after an interval step bias a 24-code window.
     - minor
     - Each run settles before its window, and the driver refuses a window inside the pipeline latency.
     - tests/test_benches.py::test_transfer_refuses_a_window_inside_the_latency passes: a window at code 2 is refused before anything is simulated.
   * - 13
     - At a tap boundary the flop's decision and the PFD's zero can disagree by a skew, so for intervals just below the boundary stage 1 sees a negative residual that its one-bit loop cannot balance. The code sticks one LSB high there, and a sine at 8.0 taps is partly rectified.
     - serious for the in-band row, within the static transfer row
     - Still open. The measured size of the disagreement is in the next column. The suggested multi-level stage 1 changes the architecture and the model_fft bench must gate on the worse of 8.0 and 8.48 taps once built.
     - Diagnostic whole-converter runs at tt: at 1.5 taps the P0 pair was 257 ps against a one-tap P2 pair of 230 ps, so that code's residual reached 1.12 units and stage 1 wound up with D1 always 1, reading 3.0 against a line through the other points near 3.2. At 14.5 taps D1 also stayed at 1. The edge-select sweep at taps 8 and 14 put the boundary within 0.0068 Td of the PFD's zero, so the disagreement depends on the code. Not fixed, and listed as open.
   * - 14
     - The pump's switched nodes share charge with the dump node, so a fixed dump voltage makes integrator 1 leaky.
     - serious
     - The pump dumps into V1F, the follower's copy of V1, so the switched nodes stay at V1's level.
     - benches/leak.sp, zero pairs every cycle with V1 two units above and below VREF: V1 - VREF changes by -0.092%, -0.117% and -0.516% a cycle at tt, ss and ff (schematic, runs of 2026-12-20). It is the project's row pump_leak, held within 1% a cycle either way, which keeps the leak's in-band share near 0.07 ps. The model's leak is not extracted yet, because the model is not built.
   * - 15
     - With the bipolar stage 2 the recombination weight 2 leaves half of stage 1's error in the output.
     - serious
     - D2 is weighed by 4 and coarse plus D1 are aligned two captures behind D2.
     - scripts/mash_alignment.py (difference equations, Td = 180 ps, in-band stimulus): 0.076 ps over 400 kHz with the weight 2, 0.032 ps with 4.
   * - 16
     - A one-bit stage 1 accepts only 0 to 1 unit of effective residual; converged at tt the first circuit's residual at 8.48 taps was about 1.12 units and stage 1 wound up.
     - serious
     - Comparators L, M and H, D1 from -1 to 2, the P2 pair's B leg from tap 8 + D1.
     - benches/transfer.py in the CI run of commit 356ef4e (reltol 1e-3, schematic): code error 0.025, 0.025 and 0.067 LSB and best-fit error 0.025, 0.017 and 0.058 LSB at tt, ss and ff, and V1 at most 0.86 unit beyond VT (project row stage1_range). Reaching ss also needed transmission gates in the edge select (doc/design_notes.md). FB swept over ten intervals from 7.6 to 9.1 tap delays at tt, across both code boundaries (doc/tap_sweep.md): every mean within 0.049 LSB of a line of slope 1 after one common offset, V1 within 0.99 unit beyond VT. Not swept at ss and ff.
   * - 17
     - With c negative, L is in ordinary use and stage 2's mean input reaches 0.9 unit at ff.
     - serious
     - c made positive by the P0 leg of path B.
     - The transfer bench prints c at each interval. In the CI run of commit 356ef4e it was 0.54 to 0.60 unit at tt, 0.54 to 0.59 at ss and 0.29 to 0.35 at ff, and L never fired. The existing two inverters of the FBI leg set c; no extra delay was added. Once the pump switches were made small, those two inverters gave way to a gate load on LF, and the CI run of commit d227c83 read c as 0.52 to 0.56 unit at tt, 0.38 to 0.45 at ss and 0.52 to 0.54 at ff, with L never firing. On the extracted core the gain bench puts c about 0.7 unit higher at tt and ff (doc/design_notes.md). The 16-sample mismatch run at ff was not made.
   * - 18
     - The 24-code mean telescopes to x plus 4(D2[a] - D2[b+1])/24, up to 0.17 LSB.
     - serious
     - Window rule on D2, searched over ten starts of a 38-cycle record.
     - lasmir.measure.d2_window_start and d2_end_correction with unit tests; the transfer bench prints the chosen start and the end term. At 14.5 taps at tt no start matched (D2 alternates with one slip), so the first start is taken with the end term added back, which gives the value of a matched window.
   * - 19
     - Power with comparators L and H and the output path exceeds 1.5 mW.
     - serious
     - Pump 2, Cs and Cf at half scale; bias trimmed; table rebuilt from the per-block currents.
     - benches/block_current.py power at tt in the CI run of commit 393ff79: 1.429 mW with L and H and the power-down changes (1.397 mW before them, commit 356ef4e), by block in the README. Pump 2, Cs and Cf are not halved yet, and the output path is not in the figure. The CI run of commit d227c83 read 1.428 mW.
   * - 20
     - At 45 s a converged cycle the CI work is about 630 core-minutes.
     - serious
     - 30 s a converged cycle, shorter wake record, gain bench on a line segment and stage 1, faults on short benches.
     - 45 s a cycle at reltol 1e-3 measured at tt with the machine half loaded and 85 s fully loaded (doc/convergence.md), against 30 s; not met. Measured again on 2026-12-21 at 37.7 s at reltol 1e-3 and 60.9 s at 3e-4 with 2,029 transistors; the cost follows the transistor count (doc/design_notes.md, Simulation cost). The wake record is 51 cycles and the transfer record 30. The CI run of commit 356ef4e took 62 minutes and about 410 core-minutes, and that of commit d227c83 71 minutes and about 360 core-minutes. The gain bench costs 9 minutes a sample and is out of CI.
   * - 21
     - A gain ratio from single events can be off by 9%.
     - serious
     - D1 forced by the bench, increments averaged, the bench checked against the reference.
     - benches/gain.sp rebuilt with D1 driven by the bench and FB placed from taps 8 and 9 of the same sample. reltol 1e-3 read +7.4% against +2.6% at the reference at tt, so the bench runs at the reference settings. With UP 1% above DN it read +3.6% against +2.6% (earlier deck). One mismatch sample at tt read -1.25%. With the smaller pump switches the sample without mismatch reads +0.25% at tt and +0.34% at ff (make gain, 2026-12-21), and at ss the bench's last cycle did not decide k = 8. The 16-sample runs were not made.
   * - 22
     - The per-corner table used planned tap delays and wrong units.
     - minor
     - Table redone.
     - None needed. The measured unit is 17.1 mV at tt, not the table's 26.3 mV (doc/design_notes.md).
   * - 23
     - The in-band table understated leak and left out level 2.
     - minor
     - Separate lines, total 0.16 ps.
     - benches/model_fft.py (runs of 2026-12-21, model with schematic block-run parameters) reads 0.45, 0.60 and 0.40 ps at tt, ss and ff, each at 8.0 tap delays, and 0.14, 0.17 and 0.14 ps at 8.48. The sweep over one tap at tt (scripts/model_review.py) reads 0.14 ps from 8.1 to 8.8 tap delays and 0.45 to 0.55 ps at 8.0, 8.9 and 9.0, where the effective residual crosses 0 or 1 and stage 1's error, with VT at 2.4 units, overloads stage 2. The model's offset c is 0.25 unit below the converter's (model_agreement), so these edge figures are pessimistic by that much.
   * - 24
     - A bubble decoded differently by the edge select and the output path removes a unit that Y never adds back.
     - minor
     - D1 decoded once; the same bits feed both.
     - The decoder in spice/stage1.sp drives four one-hot selects into both the edge select and rtl/lasmir_out.sv. The logic bench (benches/logic.py, run of 2026-12-21, model in Icarus) forces each of the eight L, M and H patterns on the model's comparators for one conversion at 1.3, 8.5 and 14.6 tap delays. In every case the model removed the D1 of the M-first rule, the output path added the same D1 back, and DOUT equalled the bench's reference (0 failures in 33 checks a pattern). The transistor decoder was not run with bubbles.
   * - 25
     - A flop still unresolved when tap k+8 passes leaves B alone, and DN stays on for about 40 units.
     - minor
     - Bound the pulse to about two units.
     - In P0 a late edge sensed on B drives A high through A's driver, now a NAND of X and that edge, with matching copies on B's driver. benches/review/late_flop.sp places FB on flop 8's boundary by bisection and also leaves flop 8 unclocked (runs of 2026-12-21, schematic). Before the change A came 2.12 and 12.74 tap delays after B at tt and ss with the flop on its boundary, and never before RST1 with the flop unclocked (36.5 and 16.8 units of DN). After it A comes 1.52 and 2.01 tap delays after B on the boundary and 1.87 and 2.01 with the flop unclocked. At tt the flop on its boundary resolves before B, so there the unclocked record is the one that exercises the bound. Not run at ff.
   * - 26
     - Drawn comparators resolved late and H tripped below M.
     - serious
     - Each comparator is one compact, mirror-symmetric block.
     - benches/comparator.py, extracted, 2026-12-22: offsets within 2.9 mV, gaps 33 to 39 mV, selects settled at most 4.5 ns after CMP1.
   * - 27
     - Redrawn comparators raised the drawn core's residual gain error at tt to +8.7%.
     - serious
     - VSS shields keep outputs off V1 and latch nodes; inputs drop on metal 4.
     - benches/gain_core.py, extracted, 2026-12-22: tt +4.5%, ss -1.9%, ff +12.0% (miss).
