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
| RLA, RLB | 4 segments of 32.5 um each | | preamplifier loads, 410 kOhm of res_xhigh_po_0p69 |
| CINP, CINN | 6.17 um square | | input capacitors, 80 fF of cap_mim_m3_1 |
| SRP, SRN | 1 (PMOS) | 0.5 | offset storage switches |
| ML1A, ML1B | 2 each | 2.0 | latch input pair |
| ML2A, ML2B | 2 each | 0.5 | latch cross-coupled NMOS |
| ML3A, ML3B | 2 each (PMOS) | 0.5 | latch cross-coupled PMOS |
| ML5 | 2 | 2 | latch tail on STROBE |
| MRXA, MRXB, MRDA, MRDB, MEQ | 1 each (PMOS) | 0.5 | latch precharge and reset switch |
| SIP, SIN and the four tap gates | 1 each, NMOS and PMOS | 0.5 | input and tap transmission gates |
| I0 to I6, G1 to G4 | 1 each | 0.5 | phase inverters, tap-select NANDs, latch buffers, SR latch NORs |

Each matched pair (M1, ML1, ML2, ML3) has a dummy finger at each end of its row, in the schematic too, with every terminal on its rail. At tt the cell draws 1.01 uA of tail current and about 0.53 uA more as latch and logic charge at 1 MS/s (reigm's prediction; the transient of `reigm verify` measured 5.8e-13 C a conversion), so four comparators take about 6.2 uA of the 7.7 uA budget (6.4 uA at ff).

Two sizes are design choices of sizing/comparator.toml rather than reigm's search: the input capacitor (the search starts at 80 fF, its largest) and the latch input length (2 um). Both come from the offset study of the extracted cell under Layout; with the earlier 50 fF and L = 0.5 um the extracted cell missed cmp_offset_3sigma. reigm's model predicts no gain from the longer latch input (4.68 mV at tt with L = 2 um against 4.49 mV with 1 um, on the present tables, from its larger gate on the outputs and the PMOS pair's weight of 0.73, see doc/reigm.md), so its own search would not pick it.

## Layout

layout/comparator.tcl draws the cell from sizing/comparator.json with the kit's device generators, one instance per finger, and places every row about one vertical axis, so that side A (GP, PA, DA, XA, YA) is the mirror image of side B. The cell is 75.4 by 123.4 um. From the bottom up:

| rows | contents |
|---|---|
| logic | the phase inverters I0 to I4 and the tap-select NANDs G1 and G2, side B's groups the mirror of side A's |
| input | CINP and CINN as one kit capacitor cell and its mirror image, the storage switches SRP and SRN beside the axis, and the pair row DM1_1 M1A_1 M1B_1 M1B_2 M1A_2 DM1_2 on the axis, with the tail M5 and the input and tap transmission gates 3 um out from the capacitors, so that their input and tap columns pass down beside the logic |
| loads | RLA and RLB interleaved in one array of eight res_xhigh_po_0p69 bars, chain B being chain A turned half a turn |
| latch | ML1 (DML1_1 ML1A_1 ML1B_1 ML1B_2 ML1A_2 DML1_2) with the two ML5 fingers at its ends, ML2 in the same order with I5N, I6N and the NOR NMOS, the precharge row (MRXA MRDA MEQ MRDB MRXB) with the inverter and NOR PMOS, and ML3 |

Fingers right of the axis have drain and source swapped, so each row is its own mirror image, and each group's metal2 tracks are ordered so that a side A net and its side B net have the same neighbours. In the rows of M1 and ML1 the outputs face away from each other: each A finger has its PA (or DA) strip on its outer side and shares its TAIL (or LT) strip with the B finger beside it, and the PA and PB tracks have TAIL (pair row) or VSS (latch input gates) between them. PA, PB, DA, DB, XA and XB run in mirrored metal3 columns at equal distances from the axis, STROBE on the axis. A p+ tap ring closes around the whole cell on VSS, every PMOS group sits in its own n-well inside an n+ ring on VDD, and every NMOS group and the resistor array have their own p+ ring. The pins are metal3 on the cell's bottom and top edges. DRC and LVS are clean (87 devices and 14 ports match).

The extraction puts 15.6 fF of wiring on PA and 15.0 fF on PB (0.86 fF of it between them), 11.7 fF on GP and GN and 21.6 and 22.0 fF on XA and XB. The routes of the preamplifier's outputs are still long, because the load bars end some 20 um from the pair and the latch rows sit above the loads; a floorplan whose loads end beside the pair would shorten them. The two halves still differ by up to 0.6 fF in the latch (XA against XB to VDD, to OUT and OUTB), and PA carries 0.4 fF more to VSS than PB because the pair row's PB track lies two tracks further from the fingers; the extracted trip points sit 2 to 5 mV above zero (Results).

### Offset study of the extracted cell

The first layout of this cell (50 fF inputs, latch input at L = 0.5 um, PA and PB strips and tracks side by side) met cmp_offset_samples but missed cmp_offset_3sigma: case A's offset sigma on the extracted cell was 8.71 mV at typical and 10.4 mV at slow_hot_low, against 4.51 and 5.01 mV on the schematic, and the 3-sigma bound of offset_mv reached -32.3 and -35.5 mV. Three layout attempts to shorten PA did not help and were not kept: the loads below the input row (PA 17.9 fF), the latch input row straight above the pair with the array above it (14.9 fF), and VSS shields between PA and PB in the gate tracks (PA 14.0 fF, sigma 9.2 mV at typical).

We then changed that extracted netlist one element at a time and ran its 30 samples of cmp_offset at slow_hot_low, with the decks that `signoff sim` writes, their seeds and their ngspice settings. ngspice draws each instance's mismatch from the seed in netlist order, so on one netlist the same seed gives every device the same draw, and the changes compare sample by sample. These were study runs and are not kept as tests.

| change to the first layout's extracted netlist | A sigma at slow_hot_low (mV) |
|---|---|
| none | 10.35 |
| cross-coupled PMOS ML3 from L = 0.5 to 2 um | 10.70 |
| PA to GP and PB to GN coupling removed | 9.88 |
| input capacitors from 50 to 80 fF | 9.49 |
| PA to PB coupling (2.28 fF) removed | 9.08 |
| latch input ML1 from L = 0.5 to 1 um | 8.36 |
| ML1 at 1 um and 80 fF | 7.98 |
| every capacitance of PA and PB halved | 7.84 |
| ML1 at 2 um and 80 fF | 7.07 |

So on this cell the latch input pair leads the latch's offset and the PMOS pair hardly counts, unlike reigm's probe weights, and the coupling between PA and PB, which the differential signal sees twice, costs about a tenth of the sigma. The next layout, with 80 fF and ML1 at 1 um from reigm, gave 9.27 mV on its own netlist (other device numbering, so other draws); on that netlist ML1 at 2 um gave 7.75 mV, and PA to PB removed 8.16 mV. The cell as drawn now takes ML1 at 2 um and has its pair and latch input rows turned so that PA and PB no longer face each other, which cut their coupling from 2.41 to 0.86 fF.

## Offset bench

benches/cmp_offset.sp finds the trip point by bisection in one ngspice process, 10 steps from plus and minus 60 mV (0.12 mV resolution), each step one conversion of 40 ns: P1E falls at 8 ns, P1 at 10 ns, the plates move at 11 ns, and the strobe follows. Until the clock generator exists, the strobe follows the plate move by the stage's planned delays scaled to two thirds, as at the fast corner (finding S4 of the design review): 6.7 ns for A and 16.7 ns for B, C and D. Each run decides twice:

- case A: both taps on T4, strobe 6.7 ns after the plates, trip point about 0 (offset_a_mv);
- case D: TH on T7 and TL on T1 with SEL high, as A's decision leaves them for an input near +0.75 V, strobe 16.7 ns after the plates, trip point about +0.75 V (offset_d_mv).

The bench prints both, and offset_mv, the one of larger magnitude. The rows cmp_offset_3sigma (3 sigma of 30 samples at most 30 mV) and cmp_offset_samples (every sample within 30 mV) judge offset_mv, because signoff's statistic needs one value a sample. Judging the larger of the two holds the other to the same limits, and its sigma is at least either case's. The bench feeds VBN from a two-finger IBIAS diode at the corner's ibias, and puts the input and taps about the corner's vcm with the ladder's step of (vrefp - vrefn)/8.

The short P1E of the bench (8 ns against 485 ns in the stage) is long enough here, because every bisection step starts from the operating point with P1E closed.

## Results

The figures below come from these runs: reigm's predictions in sizing/comparator.json; `reigm verify sizing/comparator.json xschem/comparator.sch --corner tt ss ff --samples 30` (schematic decision time, and the schematic Monte Carlo at tt with seeds 1 to 30 on reigm's cut of the kit library); reigm's decision run on build/extracted/comparator.spice (the `--extracted` option of the same command); and `signoff sim signoff/stage.toml cmp_offset --samples 30 --corner slow_hot_low,typical,fast_cold_high`, with and without `--schematic` (signoff's seeds and models, 30 samples at each corner).

| figure | corner | reigm | schematic | extracted |
|---|---|---|---|---|
| offset sigma, A (mV) | typical | 4.68 | 4.92 (reigm verify), 5.43 (signoff sim) | 5.83 |
| | slow_hot_low | 5.60 | 5.75 | 6.84 |
| | fast_cold_high | 3.70 | 5.12 | 5.09 |
| decision time, 1 mV above the trip point (ns) | tt | 1.64 | 1.85 | 3.13 |
| | ss | 2.38 | 2.66 | 4.62 |
| | ff | 1.18 | 1.11 | 2.03 |
| trip point of the decision run (mV) | tt | 0 | | +4.39 |
| | ss | 0 | | +5.10 |
| | ff | 0 | | +4.75 |

reigm predicts the A case, whose plate-to-strobe delay sets the sizing, and leaves the layout's wiring out. The two schematic Monte Carlos of case A at typical use different netlists. reigm verify simulates xschem's simulation netlist, whose devices carry their junction areas and perimeters (ad, as, pd, ps), while signoff's schematic runs use build/netlist/comparator.spice, written for LVS, which has none, so signoff's schematic figures have no junction capacitance (the extracted ones do). Both now read the kit's ngspice start-up file (ngbehavior hsa), so seed N draws the same mismatch in either. We ran reigm's one-conversion bisection (comparator_verify.trip_point, tt_mm, seeds 1 to 30) on both netlists and compared it with `signoff sim signoff/stage.toml cmp_offset --schematic --corner typical --samples 30`. On the LVS netlist every sample's trip point equals signoff's offset_a_mv to 0.05 uV, with a sigma of 5.43 mV. On the simulation netlist the same draws give 4.92 mV, so the junction capacitance takes 9% off the sigma (sample by sample the two differ by up to 1.6 mV, +0.31 mV in the mean). The earlier 3.71 mV came from reigm's runs without the start-up file, whose draws were others. The decision run decides in the second of two conversions, after a first one 60 mV below, and finds its trip point the same way; on the extracted cell at ss that trip point lies 1.2 mV above the one found from the operating point, because the latch's tail node floats up slowly in reset. The extracted decision times stay within the 5 ns from strobe to OUT; the latch outputs carry 21.6 and 22.0 fF of wiring, which the prediction leaves out.

Each case from 30 samples at each corner (`signoff sim`; mean and sigma of the printed values, 3-sigma bound the mean plus or minus three sigma, whichever is larger in magnitude, and worst sample the one of largest magnitude):

| netlist | corner | A mean (mV) | A sigma | A 3-sigma bound | A worst | D mean (mV) | D sigma | D 3-sigma bound | D worst | offset_mv 3-sigma bound | offset_mv worst |
|---|---|---|---|---|---|---|---|---|---|---|---|
| schematic | typical | -1.65 | 5.43 | -18.0 | +13.9 | -0.86 | 3.81 | -12.3 | +10.4 | -18.0 | +13.9 |
| schematic | slow_hot_low | -1.66 | 5.75 | -18.9 | +14.7 | +0.53 | 3.77 | +11.8 | +11.7 | -19.1 | +14.7 |
| schematic | fast_cold_high | -1.59 | 5.12 | -16.9 | +13.3 | -1.11 | 3.49 | -11.6 | +9.0 | -17.0 | +13.3 |
| extracted | typical | +2.69 | 5.83 | +20.2 | +14.6 | -0.33 | 3.07 | -9.5 | +5.9 | +20.5 | +14.6 |
| extracted | slow_hot_low | +4.55 | 6.84 | +25.1 | +18.7 | +3.43 | 3.30 | +13.3 | +10.1 | +25.0 | +18.7 |
| extracted | fast_cold_high | +3.14 | 5.09 | +18.4 | +13.7 | -1.71 | 2.77 | -10.0 | -5.9 | +20.2 | +13.7 |

Both rows hold at every corner on the extracted cell: cmp_offset_3sigma at 25.0 mV at most (slow_hot_low, 30 allowed), cmp_offset_samples at 18.7 mV at most. signoff's run judges the Monte Carlo rows at typical only; the other two corners come from `signoff sim` as above. The extracted offset sigma of A is now within 1.1 mV of the schematic's (signoff sim) at every corner, against 3.0 to 5.4 mV more with the first layout. The mean of A on the extracted cell, +2.7 to +4.6 mV, is the drawn cell's systematic offset (the asymmetries listed under Layout take part in it; we have not split it among them), and it uses up to 4.6 mV of the 30 mV.

One cmp_offset sample (both cases, 20 transients) takes about 5.5 s on the extracted netlist: the 90 samples above ran in 249 s on two jobs. In the sign-off run of .ci/run on a clean clone (two cores, 1123 s in all), the 30 samples at typical took 4.7 to 7.7 s each, 5.0 s the median, read from the times at which each sample's deck and log were written; that run put cmp_offset_3sigma at 20.5 mV and cmp_offset_samples at 14.6 mV. Both are within the 15 s a sample that the CI budget allows.
