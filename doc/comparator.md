# Comparator

The stage's four comparators A, B, C and D are one cell, the comparator that reigm sizes from sizing/comparator.toml. Each samples the input on its own pair of capacitors, stores its preamplifier's offset on them, moves their bottom plates to two ladder taps and lets a StrongARM latch decide on the strobe. From the fall of P1E until the plates reach their taps the preamplifier's outputs are shorted, so every comparison starts from the same state. An SR latch holds the decision until the next strobe. doc/reigm.md describes the circuit, how it is sized and how its predictions compare with ngspice. This page covers the cell as the stage uses it: ports, sizes, layout, the offset bench and its results.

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
| P1E | in | offset storage, each top plate on its own side's preamplifier output; falls before P1 and starts the output short |
| SW | in | plates to the taps that SEL picks, which ends the output short |
| STROBE | in | LA for A, LBCD for B, C and D; low resets the latch |
| OUT, OUTB | out | decision and its complement, OUT high when INP - INN is above TH - TL |

| comparator | TH, TL | SEL | SW | STROBE | threshold |
|---|---|---|---|---|---|
| A | T4, T4 | VDD | P1B, so its plates go to T4 as P1 falls | LA | 0 |
| B | T5, T3 | A | SW | LBCD | sign(A) 0.25 V |
| C | T6, T2 | A | SW | LBCD | sign(A) 0.5 V |
| D | T7, T1 | A | SW | LBCD | sign(A) 0.75 V |

With SEL low the P plate goes to TL and the N plate to TH, so the same cell trips at minus its threshold.

## Sizes

| devices | fingers (2 um unless given) | L (um) | role |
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
| SIPN, SIPP, SINN, SINP | 1 of 0.42 um each, NMOS and PMOS | 0.5 | input transmission gates |
| the four tap gates | 1 each, NMOS and PMOS | 0.5 | tap transmission gates |
| MSHA, MSHH, MSHL, MSHB | 1 of 0.42 um each (PMOS) | 0.5 | preamplifier output short, in series from PA to PB, gates P1ES, SH, SL and P1ES |
| I0 to I7, G1 to G4 | 1 each | 0.5 | phase inverters, tap-select NANDs, latch buffers, SR latch NORs, the short's P1ES |

Each matched pair (M1, ML1, ML2, ML3) has a dummy finger at each end of its row, in the schematic too, with every terminal on its rail. At tt the schematic cell draws 1.01 uA of tail current and about 0.53 uA more as latch and logic charge at 1 MS/s (reigm's prediction; the transient of `reigm verify` measured 5.8e-13 C a conversion), so four schematic comparators take about 6.2 uA of the 7.7 uA budget (6.4 uA at ff). These are reigm's figures for the schematic cell. The extracted cell draws more, from the charge of its wiring and of its phase inputs, and four extracted comparators are over the 7.7 uA budget.

Three sizes are design choices of sizing/comparator.toml rather than reigm's search: the input capacitor (the search starts at 80 fF, its largest), the latch input length (2 um) and the input switch width (0.42 um, below). The first two come from the offset study of the extracted cell under Layout; with the earlier 50 fF and L = 0.5 um the extracted cell missed cmp_offset_3sigma. reigm's model predicts no gain from the longer latch input (4.68 mV at tt with L = 2 um against 4.49 mV with 1 um, on the present tables, from its larger gate on the outputs and the PMOS pair's weight of 0.73, see doc/reigm.md), so its own search would not pick it.

## The window before SW

In the stage, B, C and D learn their taps only once A has decided, so their bottom plates float from the fall of P1 until SW: 35.1, 41.6 and 28.5 ns with the extracted clock generator at typical, slow_hot_low and fast_cold_high. The input gates' charge injection moves the floating plates apart, most at D's threshold, where the two inputs sit 0.75 V apart and the NMOS and PMOS halves of each gate inject unequally. Left alone, the preamplifier follows that step far past its threshold and has not recovered when LBCD strobes. So the preamplifier's outputs are shorted from the fall of P1E until SW, by four series PMOS of 0.42 um: the outer two on P1ES, a copy of P1E that inverter I7 makes from P1EB, and the inner two on SH and SL, one of which rises with SW. The short takes its gates from the cell's own nets, so it adds no load to the stage's phases, and its release charge reaches both outputs through the on devices alike. At SW each of B, C and D starts from zero output and settles toward its own input alone until LBCD, 26.8, 30.6 and 22.5 ns later. A's plates go to T4 as P1 falls (its SW is P1B), so its short lasts only from the fall of P1E to the fall of P1.

When SW lands the plates on their taps, each plate draws from its tap the charge that moves it from where the window left it. In trial runs of cmp_offset's bank D at typical, T7 - T1 settled after SW with a time constant of about 9 ns, not the 4 ns of a lone tap, because the kick spreads along the whole ladder, so part of it is still there at the strobe. D's own share is its differential injection, so the input gates are 0.42 um wide, the kit's least width, which cuts the injection about five times against the 2 um logic finger. By hand, at slow_hot_low and an input of 1.5 V, the two halves of such a gate conduct (68 + 16) uS per um x 0.42 um = 35 uS (the per-um figures of the stage's sampling gates, doc/stage.md, Switches), so a bottom plate of about 90 fF tracks the input with a time constant of about 2.6 ns, against a P1 of about 350 ns.

## Layout

layout/comparator.tcl draws the cell from sizing/comparator.json with the kit's device generators, one instance per finger, and places every row about one vertical axis, so that side A (GP, PA, DA, XA, YA) is the mirror image of side B. The cell is 75.4 by 134.0 um. From the bottom up:

| rows | contents |
|---|---|
| logic | the phase inverters I0 to I4 and the tap-select NANDs G1 and G2, side B's groups the mirror of side A's |
| input | CINP and CINN as one kit capacitor cell and its mirror image, the storage switches SRP and SRN beside the axis, and the pair row DM1_1 M1A_1 M1B_1 M1B_2 M1A_2 DM1_2 on the axis, with the tail M5 and the input and tap transmission gates 3 um out from the capacitors, so that their input and tap columns pass down beside the logic |
| short | MSHA, MSHH, MSHL and MSHB in that order about the axis, gates toward the input row, and inverter I7 split about the axis (I7N over the VSS trunk on side A, I7P over the VDD trunk on side B); P1ES comes from I7 on a column each side, P1EB from the bridge under the input row, and SH and SL from the tap gates on side A and side B |
| loads | RLA and RLB interleaved in one array of eight res_xhigh_po_0p69 bars, chain B being chain A turned half a turn |
| latch | ML1 (DML1_1 ML1A_1 ML1B_1 ML1B_2 ML1A_2 DML1_2) with the two ML5 fingers at its ends, ML2 in the same order with I5N, I6N and the NOR NMOS, the precharge row (MRXA MRDA MEQ MRDB MRXB) with the inverter and NOR PMOS, and ML3 |

Fingers right of the axis have drain and source swapped, so each row is its own mirror image, and each group's metal2 tracks are ordered so that a side A net and its side B net have the same neighbours. In the rows of M1 and ML1 the outputs face away from each other: each A finger has its PA (or DA) strip on its outer side and shares its TAIL (or LT) strip with the B finger beside it, and the PA and PB tracks have TAIL (pair row) or VSS (latch input gates) between them. PA, PB, DA, DB, XA and XB run in mirrored metal3 columns at equal distances from the axis, STROBE on the axis. A p+ tap ring closes around the whole cell on VSS, every PMOS group sits in its own n-well inside an n+ ring on VDD, and every NMOS group and the resistor array have their own p+ ring. The pins are metal3 on the cell's bottom and top edges. DRC and LVS are clean (93 devices and 14 ports match).

The extraction puts 17.7 fF of wiring on PA and 16.7 fF on PB (1.0 fF of it between them), 12.1 fF on GP and GN and 21.6 and 22.0 fF on XA and XB. The short's row adds no wiring to the phase pins (P1E 6.3 fF, SW 15.6 fF, as before it). The routes of the preamplifier's outputs are still long, because the load bars end some 20 um from the pair and the latch rows sit above the loads; a floorplan whose loads end beside the pair would shorten them. The two halves still differ by up to 0.6 fF in the latch (XA against XB to VDD, to OUT and OUTB), and PA carries 1.1 fF more to VSS than PB, part of it because the pair row's PB track lies two tracks further from the fingers and part because the short's row moved the load array away from the storage switches' bridges, and I7N's VSS strap lies over PA's bridge where I7P's VDD strap lies over PB's. SH crosses GP's plate line and SL crosses GN's (0.094 and 0.096 fF), and only one of them rises at SW, so B, C and D carry a small offset that changes sign with A.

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

benches/cmp_offset.sp runs the comparators in the stage's timing. The extracted clock generator, on the stage's gate loads as in clock_phases and with an IBIAS diode of its own, is run first for two conversions, and the 50% points and 20 to 80% times of P1, P1B, P1E, LA, SW and LBCD in its second conversion become ramps of ideal sources that drive the comparators in a second run, with the clock stopped. The comparators' VBN comes from a two-finger IBIAS diode at the corner's ibias. Two banks run side by side:

| bank | cells | input | judged |
|---|---|---|---|
| A | comparator A on a ladder of its own | about 0 | A's trip point (offset_a_mv) |
| D | A, B, C and D on one extracted ladder, wired as in the stage | about +0.75 V, so A is high and D has T7 and T1 | D's trip point (offset_d_mv) |

So B, C and D float from the fall of P1 until SW for the clock generator's own window at each corner, LBCD follows SW by its own delay, and the taps carry the kicks of the other comparators' plates. Both trip points are found by bisection over successive conversions at 1 MS/s in one transient: a warm-up conversion, then six steps from plus and minus 48 mV (0.75 mV resolution). Each bank's input offset is a voltage on a 1 pF node that an ideal current moves by the next step in a window 800 ns after each CLK edge, down when the judged comparator decided high, so every decision follows a conversion before it. A trip point beyond the range prints as the range's bound, 48 mV. The bench prints window_ns (P1 falls to SW rises) and strobe_ns (SW rises to LBCD rises), both trip points, and offset_mv, the one of larger magnitude. The rows cmp_offset_3sigma (3 sigma of 30 samples at most 30 mV) and cmp_offset_samples (every sample within 30 mV) judge offset_mv, because signoff's statistic needs one value a sample. Judging the larger of the two holds the other to the same limits, and its sigma is at least either case's.

The runs use trtol=1. With ngspice's default truncation error, D's trip point moved by up to 12 mV between maximum steps of 0.25 and 2 ns in trial runs, where trtol=1 at 2 and 10 ns stayed within 1.5 mV of a 0.1 ns run. tests/test_cmp_offset.py holds the measurement on stand-in cells with placed edges and trip points.

## Results

The offset rows come from the sign-off bench on the extracted cell, in the stage's timing: `signoff run signoff/stage.toml` on the working tree of this document's commit (30 fixed-seed samples at typical, the only corner at which signoff runs the Monte Carlo rows) and `signoff sim signoff/stage.toml cmp_offset --samples 0` at the three corners without mismatch.

| corner | window (ns) | SW to LBCD (ns) | A (mV) | D (mV) |
|---|---|---|---|---|
| typical | 34.9 | 26.8 | +2.25 | +8.25 |
| slow_hot_low | 41.6 | 30.6 | +2.25 | +11.25 |
| fast_cold_high | 28.4 | 22.4 | +2.25 | +8.25 |

| 30 samples at typical | mean (mV) | sigma (mV) | 3-sigma bound (mV) | worst (mV) |
|---|---|---|---|---|
| A | +2.95 | 3.12 | +12.3 | +9.75 |
| D | +7.05 | 4.19 | +19.6 | +15.75 |
| offset_mv | +7.80 | 3.61 | +18.6 | +15.75 |

Both rows hold: cmp_offset_3sigma at 18.6 mV and cmp_offset_samples at 15.75 mV, against 30 mV. The bisection resolves 0.75 mV, so the trip points above are odd multiples of 0.75 mV. D sits 6 to 9 mV above A. What is left of the ladder's kick at LBCD and the asymmetric release of the short (SH on side A, SL on side B, with SEL high only SH rises) take part in it, and we have not split it between them. In the stage the same comparators give the transitions of stage_ramp (doc/stage.md, Results).

One sample takes about 33 s on one core alone, 8 s of it for the clock generator's run.

reigm's own figures for this cell (doc/reigm.md) are those of its one-conversion runs, whose strobe follows the tap move by the plate-to-strobe delay of sizing/comparator.toml (6.7 ns). There SH alone releases the short 6.7 ns before the strobe, and the schematic's trip point without mismatch is 28.2 mV, where A in the stage's own timing (LA 12 to 18 ns after the fall of P1) sits at +2.25 mV. signoff/pending lists that, and the preamplifier time constants, which ngspice's .ac now puts 17 to 22% above reigm's prediction, as misses of reigm's agreement.
