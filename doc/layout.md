# Stage 1 core layout

The stage 1 core (phase detector, charge pump, C1 and comparators L, M and H) is drawn by layout/stage1_core.tcl, a Magic script that places the kit's device generators and wires them on named tracks. The script reads its devices and nets from the schematic's netlist (build/xschem/stage1_core.spice), so a size changed in the schematic is drawn without an edit here. The pump is placed in rows by the script, and the detector and the comparators are drawn by hand as compact cells. `make layout` draws build/layout/stage1_core.gds and runs DRC, LVS and extraction through signoff/lasmir_stage1.toml. scripts/layout_png.py renders doc/stage1_core_layout.png.

![stage 1 core](stage1_core_layout.png)

## Floorplan

Outside the detector and the comparators every finger is drawn as its own single-finger device inside its own guard ring, and the rings tie the wells and the substrate. A multi-finger device becomes parallel units, which LVS merges again. The rows hold one polarity each, so one well covers a PMOS row. From the bottom:

| row | content |
|---|---|
| 1 | pump NMOS: cascodes, the NMOS mirror, the two res_high_po bias resistors |
| 2 | pump PMOS: cascodes, the PMOS mirror |
| 3 | pump DN switches (XM6, XM5) |
| 4 | pump UP switches (XM16, XM17) |
| 5 | phase detector, drawn by hand (below) |
| 6 | comparators L, M and H, each drawn by hand as one cell (below), side by side |

The four output switches of the pump have rows of their own right under the detector, so UP, UPB, DN and DNB reach their gates without crossing the tall mirror and resistor rows. C1 sits left of the switch rows, so V1 reaches the switches over a few micrometres.

Between the cells, wiring uses four layers in fixed roles:

- metal 1 is the generators' own, plus via pads;
- metal 2 is one straight vertical stub per terminal: drain, source and ring upwards, gate downwards;
- metal 3 holds the horizontal tracks, one per net in the zone of tracks above and below each row;
- metal 4 holds one vertical riser per net that uses more than one zone, placed near the middle of its terminals.

V1 has its own riser at the left edge with an empty slot on each side, away from the detector's risers. Ports are labelled on metal 3 at the left end of their first track.

## Detector

The detector is built from blocks of device columns. A block has a PMOS row over an NMOS row, with the gate contacts of both facing the channel between them, and a column holds a PMOS and an NMOS that share their gate net, joined straight across the channel. The devices have no guard rings of their own: a p tap under the VSS rail along the block's lower edge and an n tap under the VDD rail along its upper edge tie the substrate and the well. Inside a block metal 1 runs only vertically (terminal stubs, and risers in the gaps between columns) and metal 2 only horizontally, on tracks in three zones: above the PMOS row, in the channel and below the NMOS row. Metal 3 joins the blocks and leads to the detector's pins at its upper and lower edges, where the core's stubs take over.

| block | columns, left to right |
|---|---|
| flop | M3, M1 with M4, M2 with M6, M5 with M7, M5, M8 with M9, M8, M10 with M11 |
| reset | NOR input Y1, inverter R0 to RB, inverter RB to R, NOR input Y2 |
| drivers | UPB, UP, DNB and DN drivers, the U3 and D3 inverters, the U2 and D2 pass gates, the U1 and D1 inverters, then the swap gates around the SWAP inverter |

The flop is drawn once. Flop A is placed as drawn left of the reset gates and flop B mirrored on their right, so the two flops see the same wiring, and Y, R and RST1 leave each flop on the same three channel tracks, which run through the reset block. In the flop X stays within three adjacent columns and Y within the middle, since both are dynamic. This upper half is turned over onto the driver block, so both share the VDD rail and one well, and Q1 and Q2 drop to the swap gates over the shared rail. The output drivers sit at the left end of the driver block, right above the pump switches. A PMOS wider than 2.1 um in the upper half, or wider than 3 um in the driver block, is drawn as two parallel units, so the rows stay low.

Wiring of the detector's nodes in the extracted netlist (capacitance to every other net):

| node | flop A side | flop B side | before this drawing |
|---|---|---|---|
| X | 5.9 fF | 6.0 fF | 12.5 and 13.5 fF |
| Y | 10.8 fF | 10.9 fF | 20.3 and 23.4 fF |
| Q | 15.6 fF | 15.0 fF | 35.5 and 40.9 fF |
| XP | 1.1 fF | 1.1 fF | 2.8 and 3.4 fF |
| YN | 2.1 fF | 2.1 fF | 4.6 and 4.4 fF |
| A, B | 2.3 fF | 2.4 fF | 6.6 and 7.5 fF |

| output | UP | UPB | DN | DNB |
|---|---|---|---|---|
| wiring | 7.6 fF | 9.0 fF | 12.6 fF | 11.2 fF |
| before this drawing | 20.5 fF | 17.3 fF | 39.1 fF | 33.7 fF |

Moving the pump switches lengthened the pump's inner nodes a little: SN carries 10.8 fF (was 7.3 fF) and SP 18.3 fF (was 15.4 fF).

## Comparators

Each comparator is one block drawn the detector's way, with every device of the StrongARM latch, its output inverters and its SR latch in one PMOS row over one NMOS row. The block is mirror-symmetric about its centre, so LP and LN, XP and XN, and SP and SN see the same wiring. L and H are placed copies of M's drawing, and the script refuses a comparator whose devices differ from M's.

| columns, left to right | devices |
|---|---|
| 1, 2 | SR latch NOR on SP (OUTB side) |
| 3 | inverter LP to SP |
| 4, 5 | precharge of LP, cross-coupled pair on LN (XM6 over XM4) |
| 6 | precharge of XP over one half of the tail |
| 7 to 12 | gate-charge dummy XM24, input pair XM2 XM2 XM3 XM3, gate-charge dummy XM25 |
| 13 to 18 | the mirror image: precharge of XN over the tail's other half, XM7 over XM5, precharge of LN, inverter LN to SN, SR latch NOR on SN (OUT side) |

The channel between the rows holds fixed tracks, from the input pair up: V1 and the reference on one track, each over its own half of the block; a VSS shield; LP and LN side by side; a second VSS shield; the outputs M and MB; and CMP1 at the far side. Both shields run between the same two gaps, 4.7 and 23.7 um from the block's left edge, where a metal 1 riser in each ties them to the VSS rail. The outputs hold a decision for the whole cycle, and charge that they couple onto V1 stays on C1, so the lower shield keeps them off V1: each output carries 3 to 6 aF to V1. The SR latch can flip while LP and LN are still resolving, so the upper shield keeps the outputs' edges off the latch: each output carries 0.15 to 0.18 fF to each of LP and LN, equal within 0.012 fF, and the shields give LP and LN the same wiring. CMP1's riser sits on the block's centre line between the V1 and reference gates. Both inputs leave at the block's lower edge, while CMP1 and the outputs leave at the upper one. Each input drops from its landing in the channel across the NMOS row, over the pair's tail and drain straps and the CMP1, drain and tail bars below them, so it drops on metal 4: on metal 3 it put 0.22 fF between V1 and each of XP and the tail, on metal 4 0.18 and 0.15 fF. No net of one comparator runs beside another's: there are 4 um and the supply pins between neighbouring blocks.

Wiring of the comparators' nodes in the extracted netlist (capacitance to every other net; the inner nodes of the three comparators agree within 0.05 fF):

| node | wiring |
|---|---|
| LP, LN | 9.6 fF, 9.6 fF |
| XP, XN | 5.3 fF, 5.2 fF |
| SP, SN | 3.4 fF, 3.2 fF |
| outputs (L, M, H and their complements) | 11.4 to 11.8 fF |

V1 carries 0.91 fF to CMP1, 0.30 fF from each comparator, as much as each reference carries. Most of it lies in the gate-charge dummies, whose drain and source are CMP1 beside a gate on the input.

## Matching

| structure | order | note |
|---|---|---|
| detector flops A and B | one drawn flop, B mirrored about the detector's centre line | Y, R and RST1 on shared tracks through the reset gates |
| NMOS mirror (XM2, XM3, XM7, XM8, XM9), 16 units of W 4, L 2.5 | D 7 3 8 9 3 9 3 2 8 3 7 3 8 7 3 9 D | XM3 on the row's centre; XM7, XM8 and XM9 within 0.2 unit pitch of it; XM2 has one unit |
| PMOS mirror (XM12, XM13, XM14), 10 units, L 3 | D 14 12 14 13 14 14 13 14 12 14 D | mirror-symmetric, one centroid for all three |
| comparator input pair (XM2, XM3), each as two units of W 1 | XM24 A A B B XM25 | in each of the three comparators, mirror-symmetric, so XP and XN carry the same wiring |
| C1 | dummy ring around the units | units in the middle row of a 3-row array; dummies have top and bottom plates tied to VSS |

D is a dummy with every terminal on its rail, which LVS drops. The comparator's pair is side by side rather than in common-centroid order: in A B B A the outer units put one more column of wire on XP than on XN (6.3 against 4.8 fF), while the pair's two halves lie only 3.3 um apart. The gate-charge dummies XM24 and XM25 of each comparator sit at the pair's ends.

## Results

Run of `signoff run signoff/lasmir_stage1.toml` on 2026-12-22 on the GDS drawn from the current schematic netlist, extracted netlist (capacitance only), folder build/signoff/lasmir_stage1. DRC, LVS, extraction, the droop and comparator rows at tt, ss and ff and the planted fault (C1 unit left as a dummy, caught by LVS) passed. The residual gain row failed at ff, so the verdict was SIGNOFF FAIL, and the row stands on the pending list.

| check | result |
|---|---|
| DRC (KLayout deck and Magic full rules) | no violation |
| LVS | 155 devices and 19 ports match |
| area (stage1_core.area_um2) | 24,635 um2 |
| wiring capacitance (sum of the extracted netlist's capacitors) | 1,057 fF |

The droop bench (benches/droop_core.sp) runs two copies of the extracted core with the project's follower and delay unit as bench parts. One gets a pair one tap delay apart, the other a zero pair from a second driver on the same source, and the unit is the difference of their steps, so a detector offset is not taken for residual charge. A unit of zero or less makes the figure fail.

| corner | one-tap step | zero-pair step | unit | droop over one cycle | droop, share of the unit |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 19.1 mV | 3.16 mV | 15.9 mV | 0.019 mV | 0.12% |
| ss, 1.62 V, -40 C | 20.2 mV | 0.43 mV | 19.8 mV | 0.021 mV | 0.10% |
| ff, 1.98 V, 125 C | 17.8 mV | 3.11 mV | 14.7 mV | 0.022 mV | 0.15% |

On the schematic, whose detector and pump carry no wiring, the zero pair steps V1 by -3.05 mV at tt, -5.41 mV at ss and -2.61 mV at ff (`signoff sim signoff/lasmir_stage1.toml droop --corner CORNER --schematic`, 2026-12-21). On the drawing of commit 5494149, before the comparators' shields, the zero pair stepped V1 by 2.08 mV at tt (`signoff sim signoff/lasmir_stage1.toml droop --corner tt`, 2026-12-22), and with the shields alone by 3.14 mV (the same deck by hand on that extraction). The comparators stay in precharge in this bench, and the gain deck's offset c at tt stayed at 0.75 unit, so the shift is not charge of the residual; its cause is not traced.

The comparator bench (benches/comparator.py) runs stage 1 with the extracted core, its D1 decode loaded by four P2 legs of the edge select, and V1 forced through 10 kOhm at the converter's CMP1, RST1 and SELP2 timing. A staircase of V1 in 3 mV steps gives each threshold as the midpoint of the two steps where the comparator's output changes, and a second run repeats those two steps, each after a cycle on the other side, for the time from CMP1 to the last edge of the selects.

| corner | L, M and H from VREFL, VREF and VREFH | smallest gap between thresholds | CMP1 to settled selects, worst |
|---|---|---|---|
| tt, 1.8 V, 27 C | -1.6, -1.5 and -1.7 mV | 36.0 mV | 1.96 ns |
| ss, 1.62 V, -40 C | -1.6, -0.9 and -0.4 mV | 33.0 mV | 4.47 ns |
| ff, 1.98 V, 125 C | -1.7, -2.0 and -2.9 mV | 39.0 mV | 1.44 ns |

The rows hold each offset within 8 mV, each gap above 20 mV and the selects settled within 5.1 ns, 1 ns before OCLK. The schematic core reads -1.6, -0.8 and -0.4 mV and 1.55 ns at ss (runs of 2026-12-22), so the drawn comparators still take about 2.9 times the schematic's time there. LP and LN carry 9.6 fF of wiring that the schematic does not have.

The residual gain deck (benches/gain_core.py) is benches/gain.sp with the extracted core in place of the schematic's, one sample without mismatch at reltol 1e-4 without bypass. The comparators clock on CMP1 and decide on V1 as in the converter, so what they put on V1 counts. The figure is the V1 step for a one-tap residual against the unit, from residuals of 0.2 and 0.8 tap.

| corner | unit | one-tap step | error | offset c |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 16.16 mV | 16.89 mV | +4.52% | 0.750 unit |
| ss, 1.62 V, -40 C | 21.62 mV | 21.22 mV | -1.86% | 0.224 unit |
| ff, 1.98 V, 125 C | 15.95 mV | 17.86 mV | +12.00% (miss) | 0.670 unit |

The schematic core reads +0.25% at tt and +0.34% at ff (make gain, 2026-12-21). On the extracted core with CMP1 held low, so that the comparators never clock, an earlier version of this drawing read +4.2% at tt and +12.2% at ff, so most of the error at ff lies in the core's wiring with the comparators idle, and it is not traced (doc/design_notes.md, Stage 1 core schematics and layout).

## Open

- X and Y carry about 6 and 11 fF of wiring, above the 3 fF aimed for. Most of it is the metal 1 riser that joins the drains above and below across both rows, and the gate poly and contact strips of the devices. Wider gaps between columns raised X to 6.9 fF, so coupling to the neighbouring stubs is not the main part. A flop with shared diffusions would need devices drawn without the kit's generators.
- V1 carries 46 fF of wiring, about a fifth of C1, which lowers the unit step.
- Separate guard rings per finger in the pump make its rows large.
- The residual gain row fails on the extracted core at ff (+12.0% against 5%), and reads +4.5% at tt, close to the limit, against +0.25% on the schematic; the offset c reads 0.75 unit at tt against 0.055.
- Wire resistance is not extracted, and antenna rules are not run.
