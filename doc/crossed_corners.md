# Crossed corners

Each block's shortest bench was run once, outside sign-off, at the crossings of the specification's supply and temperature ranges and with the passives against the transistors. The table is written by scripts/crossed_corners.py (`make crossed-corners`); this run is of 2026-12-21, on the schematic. Failures stay in the table.

| block | bench | crossing | figure | asked | verdict |
|---|---|---|---|---|---|
| stage 1 holding | benches/droop.sp | slow and hot (ss, 1.62 V, 125 C) | droop_pct = 0.03838 | below 5% | pass |
| stage 1 holding | benches/droop.sp | fast and cold (ff, 1.98 V, -40 C) | droop_pct = 0.02056 | below 5% | pass |
| stage 1 holding | benches/droop.sp | fast and hot at low supply (ff, 1.62 V, 125 C) | droop_pct = 0.1129 | below 5% | pass |
| stage 1 holding | benches/droop.sp | slow transistors, low R and C (ss_lowrc, 1.62 V, -40 C) | droop_pct = 0.0428 | below 5% | pass |
| stage 1 holding | benches/droop.sp | fast transistors, high R and C (ff_highrc, 1.98 V, 125 C) | droop_pct = 0.1447 | below 5% | pass |
| stage 1 with the pump firing | benches/leak.sp | slow and hot (ss, 1.62 V, 125 C) | leak_pct = -0.4106 | within 1% | pass |
| stage 1 with the pump firing | benches/leak.sp | fast and cold (ff, 1.98 V, -40 C) | leak_pct = 0.2595 | within 1% | pass |
| stage 1 with the pump firing | benches/leak.sp | fast and hot at low supply (ff, 1.62 V, 125 C) | leak_pct = -0.4714 | within 1% | pass |
| stage 1 with the pump firing | benches/leak.sp | slow transistors, low R and C (ss_lowrc, 1.62 V, -40 C) | leak_pct = -0.1574 | within 1% | pass |
| stage 1 with the pump firing | benches/leak.sp | fast transistors, high R and C (ff_highrc, 1.98 V, 125 C) | leak_pct = -0.1295 | within 1% | pass |
| OTA follower | benches/follower_loop.sp | slow and hot (ss, 1.62 V, 125 C) | phase_margin_deg = 79.16 | 60 deg or more | pass |
| OTA follower | benches/follower_loop.sp | fast and cold (ff, 1.98 V, -40 C) | phase_margin_deg = 73.41 | 60 deg or more | pass |
| OTA follower | benches/follower_loop.sp | fast and hot at low supply (ff, 1.62 V, 125 C) | phase_margin_deg = 76.12 | 60 deg or more | pass |
| OTA follower | benches/follower_loop.sp | slow transistors, low R and C (ss_lowrc, 1.62 V, -40 C) | phase_margin_deg = 84.01 | 60 deg or more | pass |
| OTA follower | benches/follower_loop.sp | fast transistors, high R and C (ff_highrc, 1.98 V, 125 C) | phase_margin_deg = 74.49 | 60 deg or more | pass |
| stage 2 integrator | benches/integrator_loop.sp | slow and hot (ss, 1.62 V, 125 C) | phase_margin_deg = 85.95 | 60 deg or more | pass |
| stage 2 integrator | benches/integrator_loop.sp | fast and cold (ff, 1.98 V, -40 C) | phase_margin_deg = 82.75 | 60 deg or more | pass |
| stage 2 integrator | benches/integrator_loop.sp | fast and hot at low supply (ff, 1.62 V, 125 C) | phase_margin_deg = 84.08 | 60 deg or more | pass |
| stage 2 integrator | benches/integrator_loop.sp | slow transistors, low R and C (ss_lowrc, 1.62 V, -40 C) | phase_margin_deg = 89.09 | 60 deg or more | pass |
| stage 2 integrator | benches/integrator_loop.sp | fast transistors, high R and C (ff_highrc, 1.98 V, 125 C) | phase_margin_deg = 84.42 | 60 deg or more | pass |
| PFD and pump | benches/review/pump.sp | slow and hot (ss, 1.62 V, 125 C) | q_unit_fc = 7.398 | unit charge positive | pass |
| PFD and pump | benches/review/pump.sp | fast and cold (ff, 1.98 V, -40 C) | q_unit_fc = 4.62 | unit charge positive | pass |
| PFD and pump | benches/review/pump.sp | fast and hot at low supply (ff, 1.62 V, 125 C) | q_unit_fc = 6.685 | unit charge positive | pass |
| PFD and pump | benches/review/pump.sp | slow transistors, low R and C (ss_lowrc, 1.62 V, -40 C) | q_unit_fc = 8.648 | unit charge positive | pass |
| PFD and pump | benches/review/pump.sp | fast transistors, high R and C (ff_highrc, 1.98 V, 125 C) | q_unit_fc = 5 | unit charge positive | pass |
| delay line, flops, edge select | benches/review/edge_select.sp | slow and hot (ss, 1.62 V, 125 C) | interval_ps = 258.8 | A-to-B interval between 0 and 500 ps | pass |
| delay line, flops, edge select | benches/review/edge_select.sp | fast and cold (ff, 1.98 V, -40 C) | interval_ps = 107.9 | A-to-B interval between 0 and 500 ps | pass |
| delay line, flops, edge select | benches/review/edge_select.sp | fast and hot at low supply (ff, 1.62 V, 125 C) | interval_ps = 234.5 | A-to-B interval between 0 and 500 ps | pass |
| delay line, flops, edge select | benches/review/edge_select.sp | slow transistors, low R and C (ss_lowrc, 1.62 V, -40 C) | interval_ps = 222.4 | A-to-B interval between 0 and 500 ps | pass |
| delay line, flops, edge select | benches/review/edge_select.sp | fast transistors, high R and C (ff_highrc, 1.98 V, 125 C) | interval_ps = 183 | A-to-B interval between 0 and 500 ps | pass |
| stage 2 | benches/review/stage2.sp | slow and hot (ss, 1.62 V, 125 C) | d2_errors = 0 | no wrong D2 | pass |
| stage 2 | benches/review/stage2.sp | fast and cold (ff, 1.98 V, -40 C) | d2_errors = 1 | no wrong D2 | fail |
| stage 2 | benches/review/stage2.sp | fast and hot at low supply (ff, 1.62 V, 125 C) | d2_errors = 0 | no wrong D2 | pass |
| stage 2 | benches/review/stage2.sp | slow transistors, low R and C (ss_lowrc, 1.62 V, -40 C) | d2_errors = 0 | no wrong D2 | pass |
| stage 2 | benches/review/stage2.sp | fast transistors, high R and C (ff_highrc, 1.98 V, 125 C) | d2_errors = 0 | no wrong D2 | pass |
| sequencer | benches/review/sequencer.sp | slow and hot (ss, 1.62 V, 125 C) | hold_fall_ns = 408.8 | HOLD falls | pass |
| sequencer | benches/review/sequencer.sp | fast and cold (ff, 1.98 V, -40 C) | hold_fall_ns = 407.1 | HOLD falls | pass |
| sequencer | benches/review/sequencer.sp | fast and hot at low supply (ff, 1.62 V, 125 C) | hold_fall_ns = 407.7 | HOLD falls | pass |
| sequencer | benches/review/sequencer.sp | slow transistors, low R and C (ss_lowrc, 1.62 V, -40 C) | hold_fall_ns = 408.9 | HOLD falls | pass |
| sequencer | benches/review/sequencer.sp | fast transistors, high R and C (ff_highrc, 1.98 V, 125 C) | hold_fall_ns = 407.2 | HOLD falls | pass |

1 of 40 runs failed.
