# Stage 1 core layout

The stage 1 core (phase detector, charge pump, C1 and comparators L, M and H) is drawn by layout/stage1_core.tcl, a Magic script that places the kit's device generators and wires them on named tracks. The script reads its devices and nets from the schematic's netlist (build/xschem/stage1_core.spice), so a size changed in the schematic is drawn without an edit here. `make layout` draws build/layout/stage1_core.gds and runs DRC, LVS and extraction through signoff/lasmir_stage1.toml. scripts/layout_png.py renders doc/stage1_core_layout.png.

![stage 1 core](stage1_core_layout.png)

## Floorplan

Every finger is drawn as its own single-finger device inside its own guard ring, and the rings tie the wells and the substrate. A multi-finger device becomes parallel units, which LVS merges again. The rows hold one polarity each, so one well covers a PMOS row. From the bottom:

| row | content |
|---|---|
| 1 | pump NMOS: DN switches next to C1, cascodes, the NMOS mirror, the two res_high_po bias resistors |
| 2 | pump PMOS: UP switches next to C1, cascodes, the PMOS mirror |
| 3, 4 | detector flops A and B mirrored about the reset gates, NMOS then PMOS |
| 5, 6 | detector UP and DN drivers mirrored about the swap gates, NMOS then PMOS |
| 7, 8 | comparators L, M and H side by side, NMOS then PMOS |

C1 sits left of the pump rows, so the pump's output switches reach it over a few micrometres.

Wiring uses four layers in fixed roles:

- metal 1 is the generators' own, plus via pads;
- metal 2 is one straight vertical stub per terminal: drain, source and ring upwards, gate downwards;
- metal 3 holds the horizontal tracks, one per net in the zone of tracks above and below each row;
- metal 4 holds one vertical riser per net that uses more than one zone, placed near the middle of its terminals.

V1 has its own riser at the left edge with an empty slot on each side, away from the detector's risers. Ports are labelled on metal 3 at the left end of their first track.

## Matching

| structure | order | note |
|---|---|---|
| NMOS mirror (XM2, XM3, XM7, XM8, XM9), 16 units of W 4, L 2.5 | D 7 3 8 9 3 9 3 2 8 3 7 3 8 7 3 9 D | XM3 on the row's centre; XM7, XM8 and XM9 within 0.2 unit pitch of it; XM2 has one unit |
| PMOS mirror (XM12, XM13, XM14), 10 units, L 3 | D 14 12 14 13 14 14 13 14 12 14 D | mirror-symmetric, one centroid for all three |
| comparator input pair (XM2, XM3), each as two units of W 1 | D A B B A D | in each of the three comparators |
| C1 | dummy ring around the units | units in the middle row of a 3-row array; dummies have top and bottom plates tied to VSS |

D is a dummy with every terminal on its rail, which LVS drops. The gate-charge dummies XM24 and XM25 of each comparator sit next to the pair.

## Results

Run of `signoff run signoff/lasmir_stage1.toml` on 2026-12-20 (verdict SIGNOFF OPEN, the droop row at ss on the pending list) on the GDS drawn from the current schematic netlist, extracted netlist (capacitance only), folder build/signoff/lasmir_stage1.

| check | result |
|---|---|
| DRC (KLayout deck and Magic full rules) | no violation |
| LVS | 155 devices and 19 ports match |
| area (stage1_core.area_um2) | 49,162 um2 |
| wiring capacitance (stage1_core.wiring_fF) | 1,633 fF |

The droop bench (benches/droop_core.sp) runs two copies of the extracted core with the project's follower and delay unit as bench parts. One gets a pair one tap delay apart, the other a zero pair from a second driver on the same source, and the unit is the difference of their steps, so a detector offset is not taken for residual charge. A unit of zero or less makes the figure fail.

| corner | one-tap step | zero-pair step | unit | droop over one cycle | droop, share of the unit |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 25.0 mV | 10.8 mV | 14.2 mV | -0.08 mV | 0.58% |
| ss, 1.62 V, -40 C | 37.4 mV | 153.0 mV | -115.6 mV | 2.29 mV | fails (detector misfires) |
| ff, 1.98 V, 125 C | 24.4 mV | 10.8 mV | 13.6 mV | -0.05 mV | 0.38% |

On the schematic the zero pair steps V1 by 0.6 mV at tt (`signoff sim ... droop --corner tt --schematic` with the zero-pair driver on both inputs).

## Open

- The extracted detector is not usable yet. Its inner nodes carry 3 to 40 fF of wiring against the 1 to 3 fF that the schematic once estimated, and the zero pair leaves an offset of about 0.8 unit at tt and ff. At ss the zero pair steps V1 by 153 mV: flop B's Y falls 0.8 ns after flop A's and its Q rises only as the reset arrives, so DN never fires. Each flop's X node is precharged through two 0.84 um hvt PMOS in series after RST1 falls, and with 12 to 13 fF of wiring it is still charging when the edges arrive 1 ns later. The droop row of the core therefore fails at ss, and the converter benches of signoff/lasmir.toml still run the schematic core (lasmir.toml gives it no layout).
- Mirroring the detector's A and B halves about the reset gates, and the UP and DN drivers about the swap gates, moved the offset at tt only from 11.5 to 10.8 mV, so track lengths are not the cause.
- The script places every device from the netlist in rows and wires each net on its own tracks, which spreads the detector over two row pairs 100 um wide. The detector needs to be drawn by hand as two mirrored flop cells with shared diffusions and local metal 1, and its X precharge needs a look at ss with that wiring.
- Separate guard rings per finger, no shared diffusion and no shields make the core large (49,292 um2) and its wiring heavy.
- Wire resistance is not extracted, and antenna rules are not run.
