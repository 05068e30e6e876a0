# Comparator

The stage's four comparators A, B, C and D are one cell, the comparator that reigm sizes from sizing/comparator.toml. Each samples the input on its own pair of capacitors, stores its preamplifier's offset on them, moves their bottom plates to two ladder taps and lets a StrongARM latch decide on the strobe. An SR latch holds the decision until the next strobe. doc/reigm.md describes the circuit, how it is sized and how its predictions compare with ngspice. This page covers the cell as the stage uses it: ports, sizes, layout, the offset bench and its results.

sizing/comparator.json is the one source of the cell. The schematic (xschem/comparator.sch, by `reigm schematic`) and the layout generator (layout/comparator.tcl) both read it.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V, 0 V |
| VBN | in | gate of the stage's IBIAS diode; the preamplifier tail mirrors it (two units of 0.5 uA) |
| INP, INN | in | stage input, sampled in P1 |
| TH, TL | in | the two taps of the comparator's threshold |
| SEL | in | comparator A's output; high puts the P plate on TH and the N plate on TL, low the other way |
| P1 | in | sample phase, bottom plates on INP and INN |
| P1E | in | offset storage, each top plate on its own side's preamplifier output; falls before P1 |
| SW | in | plates to the taps that SEL picks |
| STROBE | in | LA for A, LBCD for B, C and D; low resets the latch |
| OUT, OUTB | out | decision and its complement, OUT high when INP - INN is above TH - TL |

| comparator | TH, TL | SEL | SW | STROBE | threshold |
|---|---|---|---|---|---|
| A | T4, T4 | VSS (either) | its own plate phase at 495 ns | LA | 0 |
| B | T5, T3 | A | SW | LBCD | sign(A) 0.25 V |
| C | T6, T2 | A | SW | LBCD | sign(A) 0.5 V |
| D | T7, T1 | A | SW | LBCD | sign(A) 0.75 V |

With SEL low the P plate goes to TL and the N plate to TH, so the same cell trips at minus its threshold.

## Sizes

| devices | fingers of 2 um | L (um) | role |
|---|---|---|---|
| M1A, M1B | 2 each | 1.0 | preamplifier input pair |
| M5 | 2 | 4 | preamplifier tail, two mirror units |
| RLA, RLB | 4 segments of 40 um each | | preamplifier loads, 505 kOhm of res_xhigh_po_0p69 |
| CINP, CINN | 4.85 um square | | input capacitors, 50 fF of cap_mim_m3_1 |
| SRP, SRN | 1 (PMOS) | 0.5 | offset storage switches |
| ML1A, ML1B | 2 each | 0.5 | latch input pair |
| ML2A, ML2B | 2 each | 0.5 | latch cross-coupled NMOS |
| ML3A, ML3B | 2 each (PMOS) | 0.5 | latch cross-coupled PMOS |
| ML5 | 2 | 2 | latch tail on STROBE |
| MRXA, MRXB, MRDA, MRDB, MEQ | 1 each (PMOS) | 0.5 | latch precharge and reset switch |
| SIP, SIN and the four tap gates | 1 each, NMOS and PMOS | 0.5 | input and tap transmission gates |
| I0 to I6, G1 to G4 | 1 each | 0.5 | phase inverters, tap-select NANDs, latch buffers, SR latch NORs |

Each matched pair (M1, ML1, ML2, ML3) has a dummy finger at each end of its row, in the schematic too, with every terminal on its rail. At tt the cell draws 1.01 uA of tail current and about 0.45 uA more as latch and logic charge at 1 MS/s (reigm's prediction; the transient of `reigm verify` measured 5.0e-13 C a conversion), so four comparators take about 5.8 uA of the 7.7 uA budget.

## Layout

layout/comparator.tcl draws the cell from sizing/comparator.json with the kit's device generators, one instance per finger, and places every row about one vertical axis, so that side A (GP, PA, DA, XA, YA) is the mirror image of side B. The cell is 68.0 by 123.4 um. From the bottom up:

| rows | contents |
|---|---|
| logic | the phase inverters I0 to I4 and the tap-select NANDs G1 and G2, side B's groups the mirror of side A's |
| input | CINP and CINN as one kit capacitor cell and its mirror image, the storage switches SRP and SRN beside the axis, and the pair row DM1_1 M1A_1 M1B_1 M1B_2 M1A_2 DM1_2 on the axis, with the tail M5 and the input and tap transmission gates |
| loads | RLA and RLB interleaved in one array of eight res_xhigh_po_0p69 bars, chain B being chain A turned half a turn |
| latch | ML1 (DML1_1 ML1A_1 ML1B_1 ML1B_2 ML1A_2 DML1_2) with the two ML5 fingers at its ends, ML2 in the same order with I5N, I6N and the NOR NMOS, the precharge row (MRXA MRDA MEQ MRDB MRXB) with the inverter and NOR PMOS, and ML3 |

Fingers right of the axis have drain and source swapped, so each row is its own mirror image, and each group's metal2 tracks are ordered so that a side A net and its side B net have the same neighbours. PA, PB, DA, DB, XA and XB run in mirrored metal3 columns at equal distances from the axis, STROBE on the axis. A p+ tap ring closes around the whole cell on VSS, every PMOS group sits in its own n-well inside an n+ ring on VDD, and every NMOS group and the resistor array have their own p+ ring. The pins are metal3 on the cell's bottom and top edges. DRC and LVS are clean (87 devices and 14 ports match).

The layout has two known weaknesses. First, the routes of the preamplifier's nets are long, because the load bars end some 22 um from the pair and the latch rows sit above the loads. The extraction puts 13.6 fF of wiring on PA and PB, against 11 fF of devices, and 10.2 fF on GP and GN. Second, the two halves still differ by up to 0.6 fF in the latch (XA against XB to VDD, to OUT and OUTB, and between DA and XA), which leaves a systematic offset of a few millivolts. The first version of the layout, without mirrored routing, had trip points of -3.5 mV (A) and -9.8 mV (D) at typical and -7.8 and -14.4 mV at fast_cold_high, and STROBE coupled 1.19 fF to XA against 0.38 fF to XB. The mirrored version described here brought D within 6 mV. Three attempts to shorten PA were not kept: the loads below the input row (PA 17.9 fF), the latch input row straight above the pair with the array above it (14.9 fF), and VSS shields between PA and PB in the gate tracks (PA 14.0 fF, offset sigma 9.2 mV at typical). Reordering the pair row's tracks and moving the P1EB bridge away from the plates gave 13.4 fF and 8.6 mV, within the scatter of 30 samples, so we kept the layout as it was. A floorplan whose load ends beside the pair, with vertical interleaved bars in two mirrored halves, is the next step.

## Offset bench

benches/cmp_offset.sp finds the trip point by bisection in one ngspice process, 10 steps from plus and minus 60 mV (0.12 mV resolution), each step one conversion of 40 ns: P1E falls at 8 ns, P1 at 10 ns, the plates move at 11 ns, and the strobe follows. Until the clock generator exists, the strobe follows the plate move by the stage's planned delays scaled to two thirds, as at the fast corner (finding S4 of the design review): 6.7 ns for A and 16.7 ns for B, C and D. Each run decides twice:

- case A: both taps on T4, strobe 6.7 ns after the plates, trip point about 0 (offset_a_mv);
- case D: TH on T7 and TL on T1 with SEL high, as A's decision leaves them for an input near +0.75 V, strobe 16.7 ns after the plates, trip point about +0.75 V (offset_d_mv).

The bench prints both, and offset_mv, the one of larger magnitude. The rows cmp_offset_3sigma (3 sigma of 30 samples at most 30 mV) and cmp_offset_samples (every sample within 30 mV) judge offset_mv, because signoff's statistic needs one value a sample. Judging the larger of the two holds the other to the same limits, and its sigma is at least either case's. The bench feeds VBN from a two-finger IBIAS diode at the corner's ibias, and puts the input and taps about the corner's vcm with the ladder's step of (vrefp - vrefn)/8.

The short P1E of the bench (8 ns against 485 ns in the stage) is long enough here, because every bisection step starts from the operating point with P1E closed.

## Results

The figures below come from these runs: reigm's predictions in sizing/comparator.json; `reigm verify sizing/comparator.json xschem/comparator.sch --corner tt ss ff --samples 30 --extracted build/extracted/comparator.spice` (schematic and extracted decision time, schematic Monte Carlo at tt with seeds 1 to 30 on reigm's cut of the kit library); `signoff sim signoff/stage.toml cmp_offset --samples 30 --corner CORNER` with and without `--schematic` (signoff's seeds and models, 30 samples at each corner); and the whole `signoff run` of .ci/run on a clean clone (two cores, 972 s in all).

| figure | corner | reigm | schematic | extracted |
|---|---|---|---|---|
| offset sigma, A (mV) | typical | 4.95 | 4.60 (reigm verify), 4.51 (signoff sim) | 8.71 |
| | slow_hot_low | 5.84 | 5.01 | 10.4 |
| | fast_cold_high | 3.99 | 4.31 | 7.29 |
| trip point without mismatch, A / D (mV) | typical | 0 | -0.64 / +1.70 | -5.10 / -3.81 |
| | slow_hot_low | 0 | -0.06 / +2.52 | -2.87 / +0.88 |
| | fast_cold_high | 0 | -0.29 / +0.06 | -5.10 / -5.92 |
| decision time, 1 mV above the trip point (ns) | tt | 0.87 | 1.16 | 2.27 |
| | ss | 1.22 | 1.50 | 3.14 |
| | ff | 0.69 | 0.69 | 1.49 |

reigm predicts the A case, whose plate-to-strobe delay sets the sizing. The extracted decision times are reigm's decision run on the extracted netlist at its own trip point; the latch outputs XA and XB carry 21.6 and 22.0 fF of wiring, which the prediction leaves out, and they stay within the 5 ns from strobe to OUT.

Each case from 30 samples at each corner (`signoff sim`, sigma as printed, 3 sigma three times it, worst sample the end of the printed range of larger magnitude):

| netlist | corner | A sigma (mV) | A 3 sigma | A worst | D sigma (mV) | D 3 sigma | D worst |
|---|---|---|---|---|---|---|---|
| schematic | typical | 4.51 | 13.5 | -10.0 | 3.54 | 10.6 | +8.3 |
| schematic | slow_hot_low | 5.01 | 15.0 | -11.2 | 3.57 | 10.7 | +9.7 |
| schematic | fast_cold_high | 4.31 | 12.9 | -10.5 | 3.78 | 11.3 | -8.6 |
| extracted | typical | 8.71 | 26.1 | -25.7 | 4.53 | 13.6 | -14.6 |
| extracted | slow_hot_low | 10.4 | 31.2 | -27.1 | 4.78 | 14.3 | -10.5 |
| extracted | fast_cold_high | 7.29 | 21.9 | -22.3 | 4.34 | 13.0 | -15.8 |

On the schematic both rows hold at every corner with room (offset_mv 3 sigma about the mean at most 17.2 mV). On the extracted cell the offset_mv distribution (the larger of A and D in each sample) has its mean about -6 mV, and its lower 3-sigma bound lies at -32.3 mV at typical and -35.5 mV at slow_hot_low, outside the 30 mV of cmp_offset_3sigma; at fast_cold_high it is -27.4 mV. Every extracted sample stays within 30 mV (worst -27.1 mV), so cmp_offset_samples holds. A and D move together from sample to sample (D about 0.6 times A), because the extra wiring on PA and PB slows the preamplifier: A has only 6.7 ns to settle, so less of its input reaches the latch and every offset term grows, while D with 16.7 ns is hardly affected.

We checked this with reigm. Its output_wiring and gate_wiring choices add the extracted 13.6 and 10.2 fF to each preamplifier output and gate. In `reigm size` of sizing/comparator.toml with `[choices] output_wiring = 13.6e-15` and `gate_wiring = 10.2e-15` added, the best comparator within 1.93 uA and 80 fF reaches a predicted 7.03 mV at the worst corner, above the budget of 7 mV sized to 0.85 of it, so the stage's sizing would stop with an offset error. The row therefore needs a layout with short preamplifier nets (a load folded to end beside the pair, and the latch input row next to the pair), and stays open in signoff/pending until then.

One cmp_offset sample (both cases, 20 transients) took 5.5 s on the extracted netlist in that run, within the 15 s that the CI budget allows.
