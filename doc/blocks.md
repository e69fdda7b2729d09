# Lasmir blocks

This note fixes the ports, polarities and timing that the blocks share. Leaf cells are xschem schematics in xschem/, netlisted by `make netlist` into build/xschem/CELL.spice. The levels above them are hand-written SPICE in spice/. Port order is the order given here.

## Conventions

- Supplies are VDD and VSS. NMOS bodies go to VSS and PMOS bodies to VDD.
- Devices are the kit's 1.8 V devices (nfet_01v8, pfet_01v8 and their lvt and hvt variants), res_high_po resistors and cap_mim_m3_1 capacitors.
- Every MOS carries ad, as, pd and ps. Every net that leaves a device carries an estimated wire load (a capacitor named Cw..., about 0.1 fF per um of expected wire, 1 fF at least).
- Logic levels are full swing. A signal named ...B is the complement of its partner.
- Nothing inside the macro is an ideal source, switch, delay or amplifier.

## Conversion cycle

REF rises at 0 ns. CLK4 rises at 0, 6.1, 12.2 and 18.3 ns and falls at 3.05, 9.15, 15.25 and 21.35 ns, within 0.5 ns of REF. REF has a duty cycle near 50%. The sequencer samples REF on the falling edges of CLK4 into s1, and s1 into s2, which gives four states: D (s1 s2 = 00, 21.35 to 3.05 ns), A (10, 3.05 to 9.15 ns), B (11, 9.15 to 15.25 ns) and C (01, 15.25 to 21.35 ns).

| signal | high from (ns) | to (ns) | use |
|---|---|---|---|
| LREF | 21.35 | 9.15 | window for REF's launch of the line (LREF = not s2) |
| L2 | 12.2 | 15.25 | second launch of the line |
| SELP2 | 9.15 | 21.35 | edge select in unit mode, pump 1 direction swapped (SELP2 = s2) |
| RST1 | 6.1 | 12.2, and 18.3 to 21.35 | holds PFD 1 in reset |
| RST2 | 18.3 | 12.2 | holds PFD 2 in reset (released in P2 only) |
| FRST | 18.3 | 21.35 | resets the sampler flops |
| CMP1 | 6.1 | 12.2 | comparators L, M and H decide at the rising edge |
| CMP2 | 21.35 | 9.15 | comparator 2 decides at the rising edge |
| SAMP | 18.3 | 21.35 | Cs samples V1F (follower output) |
| XFER | 12.2 | 18.3 | Cs is discharged into stage 2's summing node |
| OCLK | 12.2 | 15.25 | output path clock (rising edge) |
| HOLD | ENABLE | 16 REF cycles later | C1 and Cf held at VREF |

SAMP and XFER are made non-overlapping by the sequencer. Nothing switches between 22.4 ns and REF.

## Leaf cells (xschem)

| cell | ports | function |
|---|---|---|
| delay_unit | IN OUT OUTB VDD VSS | two inverters; OUTB is the first inverter's output, OUT the second's; Td (IN to OUT) about 100 ps at tt with its loads |
| sa_flop | CLK D DB RST Q QB VDD VSS | StrongARM latch and SR latch; at CLK's rising edge Q goes high if D > DB, else QB goes high; Q and QB are both low while RST is high and until the latch resolves; the result holds until RST |
| edge_select | T7 ... T24 Q1 ... Q16 QB1 ... QB16 FBI SELP2 SEL7 SEL8 SEL9 SEL10 RO RIN A B VDD VSS | SELP2 low: A is tap k+8 where Q(k) and QB(k+1) are high (Q0 and QB17 are taken as high), RIN is FBI and B is RO through a gate matched to A's path; SELP2 high: A is T16 through gate k = 8, RIN is the tap (T7 to T10) whose one-hot select is high |
| pfd | A B RST SWAP UP UPB DN DNB VDD VSS | tri-state PFD with a reset delay of 0.3 to 0.5 Td; A's flop drives UP and B's drives DN while SWAP is low, and the two are exchanged while SWAP is high; RST high holds both flops reset |
| charge_pump | UP UPB DN DNB OUT DUMP IB VDD VSS | cascoded source and sink of 60 uA, always on; UP high steers the source to OUT, else to DUMP; DN high steers the sink to OUT, else to DUMP; IB takes 10 uA from the bias into the cell's NMOS diode |
| comparator | CLK INP INN OUT OUTB VDD VSS | StrongARM and SR latch; at CLK's rising edge OUT goes high if INP > INN; the result holds until the next rising edge |
| inverter_0p5_0p42 | IN OUT VDD VSS | inverter of the comparator's output stage, PMOS W 0.5, NMOS W 0.42 |
| nor2_hvt_1p4_0p42 | A B Y VDD VSS | NOR of the comparator's latch, with A on the PMOS at VDD (hvt PMOS W 1.4) |
| detector_flop | CLK RST R Q Y VDD VSS | one flop of the phase detector: X precharged while RST and R are low, Y falls on CLK, Q drives the swap gates |
| nor2_3_0p42 | A B Y VDD VSS | the detector's reset NOR of Y1 and Y2 |
| transmission_gate_1_2 | X Y EN ENB VDD VSS | the detector's swap gates and its matched always-on pass gates |
| inverter_3_1p5, inverter_0p84_0p42, inverter_hvt_2p8_1, inverter_hvt_2p8_2, inverter_hvt_4p2_1p5, inverter_hvt_5p6_0p84 | IN OUT VDD VSS | the detector's inverters, named by PMOS and NMOS width; hvt where the PMOS sits off while powered down |
| select_gate | T Q QB SELP2B X L EN VDD VSS | one tap gate of the edge select: EN is high while Q and QB are high and SELP2B is high, and then L (T inverted) is passed onto the shared node X; L also leaves the cell for its off copy or P2 leg |
| select_gate_end | T D SELP2B X L EN VDD VSS | the same gate with one flop input, for k = 0 (D is QB1) and k = 16 (D is Q16) |
| select_gate_p2 | T Q QB SELP2 X L EN VDD VSS | the gate of k = 8 (T16), which SELP2 high also opens |
| p2_select | SEL SELP2 L Z VDD VSS | one P2 leg of path B: with SEL and SELP2 high, L is passed onto RIN's shared node Z |
| pass_gate_off | A VDD VSS | the drain load of a pass gate held off, on a leg node that drives no P2 leg |
| ota_follower | IN OUT IB VDD VSS | five-transistor OTA in unity gain; IB takes 10 uA |
| ota_folded | INP INN OUT IB VDD VSS | folded-cascode OTA, 80 uA in all; IB takes 10 uA |
| bias | IBIAS EN ENB VREF VREFL VREFH IB1 IB2 IB3 IB4 IB5 VDD VSS | IBIAS: 10 uA from the bench into an NMOS diode; IB1 to IB5 each source 10 uA into a consumer's NMOS diode; VREF = VDD/2 and VREFH, VREFL = VREF +- VT from one res_high_po string with MIM decoupling; with EN low every branch is off |
| stage1_core | A B RST1 SWAP CMP1 IBP VREF VREFL VREFH V1 V1F L LB M MB H HB VDD VSS | stage 1's detector, pump, C1 and comparators L, M and H, drawn in layout as one cell (see below) |

### Stage 1 core

The stage 1 core is the part of stage 1 that is drawn as one layout cell, and its schematic is the one that the layout is checked against. It contains the pfd (XPFD), the charge_pump (XCP) with OUT on V1 and DUMP on V1F, C1 (XC1) and comparators L, M and H (XCMPL, XCMPM, XCMPH) with INP on V1 and INN on VREFL, VREF and VREFH. C1 is two cap_mim_m3_1 units of 7.75 by 7.75 um (m = 2, 0.25 pF), top plate on V1.

UP, UPB, DN and DNB stay inside the core. The nets that leave it are its ports: the detector's inputs, CMP1, the pump's bias IBP and the three references come in, and V1, V1F and the comparator outputs L, LB, M, MB, H and HB go to the follower, the hold switch and the D1 decode in stage1. The core carries no wire loads of its own, so stage1 keeps the loads of V1, V1F and the comparator outputs.

## Levels above (SPICE)

| block | ports | content |
|---|---|---|
| delay_line | REF LREF L2 FB EN RIN RO FBI T1 ... T24 TB1 ... TB16 P8 P9 VDD VSS | P8 and P9 are T8 and T9 buffered for pump 2's PFD (every tap and replica node carries a copy of the buffer's first inverter), input gate (line input = EN and (REF and LREF or L2)), 24 delay units, FB gate and buffer (FBI = buffered FB and EN, clocks the 16 flops), the 8-unit replica from RIN to RO loaded like the line, the 16 sampler flops are outside |
| stage1 | A B RST1 SWAP CMP1 HOLD VREF VREFL VREFH IBP IBF V1 V1F SEL7 SEL8 SEL9 SEL10 VDD VSS | stage1_core, ota_follower (IN = V1, OUT = V1F), the D1 decoder, hold switch from V1 to VREF |
| stage2 | V1F P8 P9 RST2 SAMP XFER CMP2 HOLD VREF IBP IBO IBD V2 D2 D2B VDD VSS | Cs = 0.125 pF from a switched top plate to VREF (to V1F in SAMP, to the summing node in XFER), ota_folded with Cf = 0.25 pF, pfd 2 on P8 and P9, charge_pump 2 into the summing node with its DUMP on an ota_follower of VREF (bias from IBD), comparator 2 (INP = V2, INN = VREF), hold switch across Cf |
| sequencer | ENABLE CLK4 REF EN ENB LREF L2 SELP2 RST1 RST2 FRST CMP1 CMP2 SAMP XFER OCLK HOLD VDD VSS | the table above, static CMOS |
| lasmir_tdc | VDD VSS REF FB CLK4 ENABLE IBIAS DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VALID | the whole converter |

## Signs

- P0: A (tap k+8) leads B (FBI through the replica) by the residual r Td, so UP is the longer pulse and V1 rises by r units.
- P2: A = T16, B = T(8 + D1) through the replica. With SWAP high a pair of D1 taps lowers V1 by D1 units (D1 = -1 raises it by one). The zero pair adds only the constant overlap charge.
- D1 is decoded once from comparators L, M and H and leaves stage 1 as four one-hot selects (SEL7 to SEL10 for D1 = -1 to 2). M decides first: with M high D1 is 1, or 2 when H is high too; with M low D1 is 0, or -1 when L is low too. A bubble (H high with M low, or L low with M high) is read as the outer comparator on M's side. The same selects drive the edge select and the output path.
- Stage 2: XFER lowers V2 by (Cs/Cf)(V1F - VREF). Comparator 2 gives D2 = 1 when V2 > VREF. In the next P2, pump 2 lowers V2 by one unit for D2 = 1 and raises it by one unit for D2 = 0.
