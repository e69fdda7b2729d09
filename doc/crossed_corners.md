# Crossed corners

Each block's shortest bench was run once, outside sign-off, at the crossings of the specification's supply and temperature ranges and with the passives against the transistors. The table is written by scripts/crossed_corners.py (`make crossed-corners`); this run is of 2026-12-20, on the schematic. Failures stay in the table.

| block | bench | crossing | figure | asked | verdict |
|---|---|---|---|---|---|
| stage 1 holding | benches/droop.sp | slow and hot (ss, 1.62 V, 125 C) | droop_pct = 0.1799 | below 5% | pass |
| stage 1 holding | benches/droop.sp | fast and cold (ff, 1.98 V, -40 C) | droop_pct = 0.08537 | below 5% | pass |
| stage 1 holding | benches/droop.sp | fast and hot at low supply (ff, 1.62 V, 125 C) | droop_pct = 0.08096 | below 5% | pass |
| stage 1 holding | benches/droop.sp | slow transistors, low R and C (ss_lowrc, 1.62 V, -40 C) | droop_pct = 0.0559 | below 5% | pass |
| stage 1 holding | benches/droop.sp | fast transistors, high R and C (ff_highrc, 1.98 V, 125 C) | droop_pct = 0.04994 | below 5% | pass |
| stage 1 with the pump firing | benches/leak.sp | slow and hot (ss, 1.62 V, 125 C) | leak_pct = -0.4735 | within 1% | pass |
| stage 1 with the pump firing | benches/leak.sp | fast and cold (ff, 1.98 V, -40 C) | leak_pct = -0.1833 | within 1% | pass |
| stage 1 with the pump firing | benches/leak.sp | fast and hot at low supply (ff, 1.62 V, 125 C) | leak_pct = -0.5009 | within 1% | pass |
| stage 1 with the pump firing | benches/leak.sp | slow transistors, low R and C (ss_lowrc, 1.62 V, -40 C) | leak_pct = -0.1233 | within 1% | pass |
| stage 1 with the pump firing | benches/leak.sp | fast transistors, high R and C (ff_highrc, 1.98 V, 125 C) | leak_pct = -0.3987 | within 1% | pass |
| OTA follower | benches/follower_loop.sp | slow and hot (ss, 1.62 V, 125 C) | phase_margin_deg = 78.08 | 60 deg or more | pass |
| OTA follower | benches/follower_loop.sp | fast and cold (ff, 1.98 V, -40 C) | phase_margin_deg = 73.63 | 60 deg or more | pass |
| OTA follower | benches/follower_loop.sp | fast and hot at low supply (ff, 1.62 V, 125 C) | phase_margin_deg = 75.73 | 60 deg or more | pass |
| OTA follower | benches/follower_loop.sp | slow transistors, low R and C (ss_lowrc, 1.62 V, -40 C) | phase_margin_deg = 83 | 60 deg or more | pass |
| OTA follower | benches/follower_loop.sp | fast transistors, high R and C (ff_highrc, 1.98 V, 125 C) | phase_margin_deg = 74.82 | 60 deg or more | pass |
| stage 2 integrator | benches/integrator_loop.sp | slow and hot (ss, 1.62 V, 125 C) | phase_margin_deg = 86 | 60 deg or more | pass |
| stage 2 integrator | benches/integrator_loop.sp | fast and cold (ff, 1.98 V, -40 C) | phase_margin_deg = 82.95 | 60 deg or more | pass |
| stage 2 integrator | benches/integrator_loop.sp | fast and hot at low supply (ff, 1.62 V, 125 C) | phase_margin_deg = 84.27 | 60 deg or more | pass |
| stage 2 integrator | benches/integrator_loop.sp | slow transistors, low R and C (ss_lowrc, 1.62 V, -40 C) | phase_margin_deg = 95.92 | 60 deg or more | pass |
| stage 2 integrator | benches/integrator_loop.sp | fast transistors, high R and C (ff_highrc, 1.98 V, 125 C) | phase_margin_deg = 84.55 | 60 deg or more | pass |
| PFD and pump | benches/review/pump.sp | slow and hot (ss, 1.62 V, 125 C) | q_unit_fc = 8.154 | unit charge positive | pass |
| PFD and pump | benches/review/pump.sp | fast and cold (ff, 1.98 V, -40 C) | q_unit_fc = 4.598 | unit charge positive | pass |
| PFD and pump | benches/review/pump.sp | fast and hot at low supply (ff, 1.62 V, 125 C) | q_unit_fc = 6.171 | unit charge positive | pass |
| PFD and pump | benches/review/pump.sp | slow transistors, low R and C (ss_lowrc, 1.62 V, -40 C) | q_unit_fc = 9.676 | unit charge positive | pass |
| PFD and pump | benches/review/pump.sp | fast transistors, high R and C (ff_highrc, 1.98 V, 125 C) | q_unit_fc = 4.762 | unit charge positive | pass |
| delay line, flops, edge select | benches/review/edge_select.sp | slow and hot (ss, 1.62 V, 125 C) | interval_ps = 290.2 | A-to-B interval between 0 and 500 ps | pass |
| delay line, flops, edge select | benches/review/edge_select.sp | fast and cold (ff, 1.98 V, -40 C) | interval_ps = 106.1 | A-to-B interval between 0 and 500 ps | pass |
| delay line, flops, edge select | benches/review/edge_select.sp | fast and hot at low supply (ff, 1.62 V, 125 C) | interval_ps = 183.8 | A-to-B interval between 0 and 500 ps | pass |
| delay line, flops, edge select | benches/review/edge_select.sp | slow transistors, low R and C (ss_lowrc, 1.62 V, -40 C) | interval_ps = 236.2 | A-to-B interval between 0 and 500 ps | pass |
| delay line, flops, edge select | benches/review/edge_select.sp | fast transistors, high R and C (ff_highrc, 1.98 V, 125 C) | interval_ps = 155.4 | A-to-B interval between 0 and 500 ps | pass |
| stage 2 | benches/review/stage2.sp | slow and hot (ss, 1.62 V, 125 C) | d2_errors = 0 | no wrong D2 | pass |
| stage 2 | benches/review/stage2.sp | fast and cold (ff, 1.98 V, -40 C) | d2_errors = 0 | no wrong D2 | pass |
| stage 2 | benches/review/stage2.sp | fast and hot at low supply (ff, 1.62 V, 125 C) | d2_errors = 0 | no wrong D2 | pass |
| stage 2 | benches/review/stage2.sp | slow transistors, low R and C (ss_lowrc, 1.62 V, -40 C) | d2_errors = 0 | no wrong D2 | pass |
| stage 2 | benches/review/stage2.sp | fast transistors, high R and C (ff_highrc, 1.98 V, 125 C) | d2_errors = 0 | no wrong D2 | pass |
| sequencer | benches/review/sequencer.sp | slow and hot (ss, 1.62 V, 125 C) | hold_fall_ns = 4.086e-07 | HOLD falls | pass |
| sequencer | benches/review/sequencer.sp | fast and cold (ff, 1.98 V, -40 C) | hold_fall_ns = 4.07e-07 | HOLD falls | pass |
| sequencer | benches/review/sequencer.sp | fast and hot at low supply (ff, 1.62 V, 125 C) | hold_fall_ns = 4.075e-07 | HOLD falls | pass |
| sequencer | benches/review/sequencer.sp | slow transistors, low R and C (ss_lowrc, 1.62 V, -40 C) | hold_fall_ns = 4.087e-07 | HOLD falls | pass |
| sequencer | benches/review/sequencer.sp | fast transistors, high R and C (ff_highrc, 1.98 V, 125 C) | hold_fall_ns = 4.07e-07 | HOLD falls | pass |

0 of 40 runs failed.
