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

LAYOUT_TEXT

## Offset bench

benches/cmp_offset.sp finds the trip point by bisection in one ngspice process, 10 steps from plus and minus 60 mV (0.12 mV resolution), each step one conversion of 40 ns: P1E falls at 8 ns, P1 at 10 ns, the plates move at 11 ns, and the strobe follows. Until the clock generator exists, the strobe follows the plate move by the stage's planned delays scaled to two thirds, as at the fast corner (finding S4 of the design review): 6.7 ns for A and 16.7 ns for B, C and D. Each run decides twice:

- case A: both taps on T4, strobe 6.7 ns after the plates, trip point about 0 (offset_a_mv);
- case D: TH on T7 and TL on T1 with SEL high, as A's decision leaves them for an input near +0.75 V, strobe 16.7 ns after the plates, trip point about +0.75 V (offset_d_mv).

The bench prints both, and offset_mv, the one of larger magnitude. The rows cmp_offset_3sigma (3 sigma of 30 samples at most 30 mV) and cmp_offset_samples (every sample within 30 mV) judge offset_mv, because signoff's statistic needs one value a sample. Judging the larger of the two holds the other to the same limits, and its sigma is at least either case's. The bench feeds VBN from a two-finger IBIAS diode at the corner's ibias, and puts the input and taps about the corner's vcm with the ladder's step of (vrefp - vrefn)/8.

The short P1E of the bench (8 ns against 485 ns in the stage) is long enough here, because every bisection step starts from the operating point with P1E closed.

## Results

RESULTS_TEXT
