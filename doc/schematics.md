# Leaf schematics

The leaf cells delay_unit, sa_flop, edge_select, ota_follower, ota_folded and bias were first written as grids of devices with a label on every pin and no wires. They are now drawn to be read, in the manner of stage1_core, pfd and comparator. Wires carry the nets, signals flow from left to right, and supplies run along the top and bottom. Matched devices sit side by side, and the comment that gives the reason for a device's size stays beside it. Labels remain on device bodies, on the supply pins of small groups and of symbols, on nets that leave the sheet, and where a wire would have to cross the drawing (the selects SELP2 and SELP2B, CLK and CLKL at the StrongARM's tail, precharge and ground devices, the folded cascode's bias voltages).

No device, parameter or connection changed, and every cell keeps its port order, so nothing above the leaf cells changed.

## Cells

| cell | drawing |
|---|---|
| delay_unit | the two inverters in line, wire loads on OUTB and OUT |
| sa_flop | input inverters, then the StrongARM mirrored about its tail, then the SR latch with one row per half (O1 to Q on top, O2 to QB below), with the clock chain and the reset inverter on the lower row |
| edge_select | a column of the 17 tap gates onto the shared node X, with the four P2 legs and the FBI leg onto Z above it and the B leg below, and the drivers of RIN, A and B drawn alike (A's directly above B's) |
| ota_follower | tail mirror, input pair and PMOS load, with the output fed back to the inverting input |
| ota_folded | the bias network on the left, the folded cascode mirrored about the input pair on the right |
| bias | input diode with its switches, PMOS diode with the five output copies and their clamps, then the reference string with its decoupling |

The edge select is built from gate cells, like the detector and the comparator.

| cell | instances | content |
|---|---|---|
| select_gate | 14 (k = 1 to 7 and 9 to 15) | NAND of Q(k), QB(k+1) and SELP2B, its inverter, the tap inverter and the pass gate onto X |
| select_gate_end | 2 (k = 0 and 16) | the same gate with one flop input (QB1 or Q16) |
| select_gate_p2 | 1 (k = 8) | the gate of T16, which SELP2 high also opens |
| p2_select | 4 (D1 = -1 to 2) | NAND of SELP2 and SEL7 to SEL10, its inverter and the pass gate onto Z |
| pass_gate_off | 17 (L3 to L16, LT7, LF, LB) | the drain load of an off pass gate |

The Y node's own off load (MBO, m = 16, with MPBO) stays drawn at the top level. EN is a port of the gate cells so that EN0 to EN16 stay at the edge select's top level, where the review bench probes them (xsel.en0 and so on). Every other net of the old top level that did not move into a gate cell keeps its name, among them X (probed as xdut.xselect.x and xsel.x) and sa_flop's O1 and O2 (probed as xflop8.o1 and xflop8.o2).

Two comments were corrected while they were moved, because they contradicted the device beside them. delay_unit's M1 read "W 0.84u" on a 1.68 um PMOS and now reads "W 1.68u: Td near 100 ps loaded". sa_flop's M19 and M28 read "Wp = Wn" beside a 0.84 um NMOS whose PMOS is 1.18 um hvt, and now read "trips low, ignores the dip". The long notes in bias are split over two lines.

## Netlist comparison

The HEAD version of every schematic and symbol in xschem/ was written with `git show HEAD:xschem/FILE` into build/schematic_work/before and netlisted there with the Makefile's command (`xschem --rcfile xschem/xschemrc --tcl 'set undo_type memory' -n -s -q -x -o DIR -N CELL.spice xschem/CELL.sch`). Each of the six cells was then compared with the netlist that `make netlist` writes in build/xschem:

```
python3 scripts/netlist_compare.py build/schematic_work/before/net/CELL.spice build/xschem/CELL.spice CELL --out build/schematic_work/lvs_final
```

The script runs `netgen -batch lvs "BEFORE CELL" "AFTER CELL" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl REPORT` and accepts only "Circuits match uniquely" with equivalent pin lists and no property errors. It then flattens both netlists and compares the full parameter set of every device, because the kit's setup ignores ad, as, pd, ps, nf and mult and merges parallel devices. Netgen flattened the edge select's new gate cells itself (its report says "Flattening unmatched subcell" for each).

| cell | devices before | devices after | Netgen | parameters |
|---|---|---|---|---|
| delay_unit | 6 | 6 | circuits match uniquely | equal |
| sa_flop | 59 | 59 | circuits match uniquely | equal |
| edge_select | 416 | 416 | circuits match uniquely | equal |
| ota_follower | 12 | 12 | circuits match uniquely | equal |
| ota_folded | 33 | 33 | circuits match uniquely | equal |
| bias | 42 | 42 | circuits match uniquely | equal |

Devices are counted per netlist line, wire loads and passives included. Every .subckt line is the same as before. scripts/device_count.py still gives 2,043 transistors in lasmir_tdc and 319 in edge_select (MBO counts 16), and tests/test_device_count.py passes. The stage 1 core's netlist, which is all that layout/stage1_core.tcl reads, is byte for byte the one written before the change, so the layout was not redrawn.

## Bench before and after

benches/review/edge_select.sp (delay line, the 16 sampler flops and the edge select, FB 800 ps after REF, SELP2 low) was run at tt, 1.8 V, 27 C through scripts/spice_run.py, once with the old netlists and once with the new ones, each given as one include file through SIGNOFF_NETLIST so that the two decks differ only in that line. Runs of 2026-12-21 on the working tree of commit b30ccf2, schematic, about 50 s each.

| figure | old netlists | new netlists |
|---|---|---|
| fbi_time | 2.08773 ns | 2.08773 ns |
| a_time | 3.14506 ns | 3.14506 ns |
| b_time | 3.36086 ns | 3.36086 ns |
| interval_ps | 215.800 | 215.800 |

The written waveforms have the same 1,128 time points, and every node voltage agrees within 50 nV.
