# Stage

The stage samples the differential input on the MDAC array and on the four comparators at the same edge, resolves a 3-bit code and amplifies the residue by 8. It is the cells of the other documents (OTA, comparator, mdac_caps, ref_ladder, clock, encoder) and the switches between them, all thick-oxide transistors. xschem/stage_cell.py describes it once and writes xschem/stage.sch and its symbol with xschem/logic.py (`make xschem/stage.sch`). The stage has no layout yet, so its rows are judged on this schematic.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V, 0 V |
| INP, INN | in | input, 1.65 V common mode, 2 V differential full scale |
| OUTP, OUTN | out | residue, OUTP - OUTN = 8 (INP - INN) - (4 sA + sB + sC + sD)(REFP - REFN) |
| REFP, REFN | in | 2.15 V and 1.15 V, for the ladder and the DAC |
| VCM | in | 1.65 V, the OTA's output common-mode reference |
| IBIAS | in | 1 uA sunk by the stage; the OTA's IBIAS diode, which the comparators and the clock generator mirror as VBN |
| CLK | in | 1 MHz; only its rising edge is used |
| D2, D1, D0 | out | code, 4 A plus the number of ones in B, C and D |
| A, B, C, D | out | comparator decisions, held from their strobe to the next one |

## Cells and wiring

| instance | cell | connections worth noting |
|---|---|---|
| XOTA | ota | INP on SUMN and INN on SUMP, so the P array's Cf flips to OUTP; CMFB left to the cell's own capacitors |
| XARRAY | mdac_caps | bottom plates BF, BA, BB, BC and BD of each side |
| XLADDER | ref_ladder | taps T1 to T7 |
| XCMPA | comparator | both taps on T4, SEL on VDD, SW on P1B (its plates go to T4 as soon as P1 falls), strobe LA |
| XCMPB, XCMPC, XCMPD | comparator | taps T5/T3, T6/T2 and T7/T1, SEL on A, SW on SW, strobe LBCD |
| XCLOCK | clock | VBN on IBIAS |
| XENCODER | encoder | A, B, C and D in, D2, D1 and D0 out |

## Switches

Every switch but the summing-node reset has fingers of 2 um at L = 0.5 um, one finger per capacitor unit of 125 fF, so each group's time constant is the same. The summing-node reset is one finger of 0.42 um, because the charge it leaves on VCMI when P1E falls reaches the OTA's VBREF just before the CMFB samples it (OTA, Systematic output common mode).

| switch | devices | between | phase |
|---|---|---|---|
| input sampling | transmission gate, 1 finger each (4 for the A group) | INP or INN and each bottom plate | P1, P1B |
| summing-node reset | NMOS, 1 finger of 0.42 um | SUMP, SUMN and VCMI | P1E |
| feedback flip | transmission gate, 1 finger | BFP and OUTP, BFN and OUTN | P2, P2B |
| DAC | two transmission gates per group and side, 1 finger (4 for the A group) | each Cs plate and REFP or REFN | P2 and the comparator's decision |
| DAC drivers | NAND and inverter per comparator and level, 1 finger | | P2 with OUT or OUTB |
| output reset | transmission gate, 1 finger | OUTP and OUTN | PR, PRB |

In P2 a group whose comparator is high takes its P plate to REFP and its N plate to REFN, and a low one the other way round, which subtracts the DAC term of the residue. The drivers turn P2 and the held decision into the gate pair of each transmission gate, so a group never sees both references.

The sampling gates are sized at slow_hot_low, where the gate drive is least (3.0 V, 85 C, ss). By hand, from reigm's ss tables at 85 C and VDS = 50 mV: at an input of 1.5 V, the middle of the range and the weakest point of a transmission gate, the NMOS (VGS = 1.5 V, VSB = 1.5 V) conducts 68 uS and the PMOS (VSG = 1.5 V, VSB = 1.5 V) 16 uS per um. One finger of each is 168 uS, 5.9 kOhm, and with a unit of 125 fF the small-signal time constant is 0.74 ns. At 1.15 V the NMOS alone gives 287 uS (0.44 ns). The plan asks for 40 ns, so the gates have a wide margin, and we kept the smallest finger of our logic rather than shrinking them further.

The bench sampling_switch measures the time a bottom plate of the real array takes to come within 1/e of the input after a full reference step, through the same gates. Its row sampling_tau holds it to 40 ns.

| corner | lowest input (ns) | middle (ns) | highest (ns) |
|---|---|---|---|
| typical | 1.23 | 1.39 | 1.38 |
| slow_hot_low | 1.61 | 2.12 | 2.01 |
| fast_cold_high | 1.03 | 1.11 | 1.09 |

These are `signoff sim signoff/stage.toml sampling_switch --schematic` (the array's schematic). The simulated figure is about twice the hand one because the gate's own 1 ns edge and the large step, which starts the devices in saturation, are in it, and the small-signal figure is not.

## Conversion

![Phases and residue of one conversion at typical](figures/stage_conversion.png)

The figure is drawn by doc/figures/stage_conversion.py from the waveforms that stage_op writes (conversion.txt in its run folder), here the last conversion of stage_op at typical in the sign-off run of Results (commit 18341b1): an input of -0.3 V, code 3 (A low, C and D high), residue +0.6 V. While PR shorts the outputs they sit near 1.68 V. The common mode of P1 is not judged, and once P2 puts Cr back beside Cc it returns to about 1.65 V.

On the schematic the clock generator is quicker than when extracted, because its delays are set by the wiring as much as by the devices (doc/clock.md). P1 lasts about 215 ns here and P2 about 750 ns. The gaps are about 5 (P1E to P1), 7 (P1 to LA), 10 (LA to SW), 15 (SW to LBCD) and 10 ns (LBCD to P2), so SW to LBCD is under the 16.7 ns that the extracted clock generator meets. The stage benches judge the schematic as it is.

## Benches

| bench | what it does | figures |
|---|---|---|
| sampling_switch | three copies of the array, each P side sampled from a full reference step at the lowest, middle and highest input | tau_ns (the sampling_tau row) |
| stage_op | four conversions at +0.3 and -0.3 V (both signs of A), the last two judged | supply_ua, the sum of what each of VDD, REFP, REFN, VCM and the IBIAS source delivers on average over the judged conversions, a source that receives current counting zero (supply_current); ocm_v, (OUTP + OUTN)/2 2 ns before P2 falls, the judged conversion furthest from 1.65 V (output_cm); the per-source currents, and ocm and residue of each judged conversion |
| stage_residue | a first conversion that is not judged, then sixteen, two in each code bin, at least 50 mV inside each comparator threshold; the four of the outer bins (-0.98, -0.80, +0.80, +0.98 V) have a CLK period of 5.5 us, so their P2 lasts about 5 us | gain, the bin slope furthest from 8 (residue_gain); settle_pct, the residue when a normal P2 would end less the residue at the end of the long P2, in percent of the 2 V full scale, the signed one of largest magnitude (settling); the input, code and residue of every conversion and each bin's slope |
| stage_ramp | a first conversion that is not judged, then five for each of the seven code transitions in turn, whose input is the transition's nominal threshold plus an offset that the held code moves by 32, 16, 8, 4 and 2 mV late in each P2 (down when the code is at or above the transition), so each transition is found within 2 mV; a transition that ends at the edge of its +-64 mV range prints as 64 mV | threshold_mv, the signed transition error of largest magnitude (cmp_offset_samples_stage, 30 mV at most); transition_lsb, the same in LSB of 250 mV (transitions, a stretch row); each transition's error, and the input and code of every conversion |

The summing nodes and the CMFB node have no DC path, so both stage benches first find an operating point and then start them at its VCMI and VBREF (.ic, set with alterparam). The clock generator's delay cells need a tight truncation error. With ngspice's default, steps of up to 2 ns removed the gap from LBCD to P2 in the clock generator's own bench, and steps of up to 1 ns gave wrong codes in the stage, so the stage benches run with `trtol=1` and steps of at most 2 ns. In probe runs of four conversions on the first drawing of the stage this gave the same codes and residues within 0.5 mV as steps of 0.25 ns, and ocm_v within 2.5 mV. KLU cuts a run by about a third.

An outer-bin conversion is a normal one until its P2 would end, since nothing before that knows the period. Its residue at that time counts for the gain of its bin and is compared with the final value for settling. The edge inputs are 50 mV inside the comparator thresholds, so a threshold error of up to 50 mV cannot move a conversion of this bench into another bin. stage_ramp measures the thresholds themselves.

## Current

Each block's average current over the judged conversions of stage_op, from a probe run of the deck in which each cell's VDD pin has its own 0 V source (not a bench; the deck with those sources is not kept). The probe ran on the first drawing of the stage, before the CMFB change of Results; the sign-off totals have moved by 0.1 to 0.2 uA since (30.4, 29.5 and 31.5 uA).

| block | plan (uA) | typical | slow_hot_low | fast_cold_high |
|---|---|---|---|---|
| OTA, with its bias, replicas and IBIAS | 19 | 17.5 | 17.6 | 17.3 |
| comparators, four | 7.7 | 6.51 | 6.11 | 6.90 |
| ladder and MDAC reference charge (REFP) | 2.5 + 1.5 | 2.89 | 2.62 | 3.21 |
| clock generator | 4 (with the drivers and encoder) | 3.16 | 2.80 | 3.53 |
| switch drivers and encoder | | 0.58 | 0.46 | 0.66 |
| VCM | | 0.00 | 0.00 | 0.00 |
| total (supply_ua) | 34.7 | 30.6 | 29.6 | 31.6 |

REFN receives what REFP delivers less the DAC's net charge, so it counts zero. The clock generator draws 3.5 uA here against 7.4 uA extracted on the bench loads (doc/clock.md), because the schematic has no wiring, and its supply row is listed in signoff/pending.

## Results

The figures are from a sign-off run (`signoff run signoff/stage.toml`) of the working tree of this document's commit, where the stage has no layout yet and each of its rows is judged on its schematic. sampling_tau is on the extracted array.

| row | limit | typical | slow_hot_low | fast_cold_high |
|---|---|---|---|---|
| supply_current (uA) | 40 | 30.5 | 29.5 | 31.6 |
| output_cm (V) | 1.60 to 1.70 | 1.6474 | 1.6471 | 1.6481 |
| residue_gain | 7.92 to 8.08 | 7.984 | 7.964 | 7.987 |
| settling (% of full scale) | -0.2 to 0.2 | -0.0008 | -0.0023 | -0.0001 |
| sampling_tau (ns) | 40 | 1.45 | 2.26 | 1.14 |

The systematic part of the output common mode is under 3 mV at every corner in stage_op's two judged conversions, whose residues are about +0.6 and -0.6 V. It holds at those residues only, because the common mode moves with the residue, and by more toward the ends of the range. These figures come with the OTA's CMFB switches and the summing-node reset at 0.42 um and the capacitor on VCMI (OTA, Systematic output common mode). In the same run the OTA alone (ota_ocm, extracted) settled at 1.6501, 1.6487 and 1.6534 V, and over its 30 mismatch samples at typical at a mean of 1.6499 V with a sigma of 9.3 mV (1.635 to 1.675 V).

The gain is 0.2 to 0.45% under 8. Most of it is the OTA's finite loop gain: 1/(beta A) is 0.17% with beta = 0.118 and 74 dB. At slow_hot_low the outer bins differ from the middle ones, and we have not separated that from the other terms of the outer bins. Settling leaves under 0.003% on the schematic, where P2 lasts about 750 ns. The planted fault cmfb_quarter_width (the OTA's sense device at a quarter width) moves ocm_v to 1.79 to 1.90 V and is caught at output_cm on the schematic.

### Transitions

stage_ramp, run on its own at the three corners (`signoff sim signoff/stage.toml stage_ramp --schematic`, the bench as committed), puts the seven transitions at these errors (mV, within 4 mV):

| transition (comparator) | -0.75 (D) | -0.5 (C) | -0.25 (B) | 0 (A) | +0.25 (B) | +0.5 (C) | +0.75 (D) | threshold_mv |
|---|---|---|---|---|---|---|---|---|
| typical | -12 | -4 | +4 | +20 | +4 | +4 | +12 | +20 |
| slow_hot_low | -12 | -4 | +4 | +20 | -4 | +4 | +12 | +20 |
| fast_cold_high | -64 | -64 | -64 | -64 | +4 | +4 | +20 | -64 |

At typical and slow_hot_low every transition lies within the 30 mV of cmp_offset_samples_stage. A's transition is the largest. On the schematic the clock generator strobes A only about 7 ns after the fall of P1, where its output short opens, and SH alone opens it, so the release lands unequally on PA and PB. The extracted clock generator gives A 12 to 18 ns (clock_phases), where cmp_offset finds A at +2.25 mV.

At fast_cold_high A decided high in every conversion from the second to the sixteenth, inputs of -0.81 to -0.06 V among them, and the first four transitions ran to their bound. In a sign-off run of a draft of the bench with five steps, the same happened at typical (A low from the fourteenth conversion on, transitions 4 to 7 at +64 mV), while slow_hot_low gave -14, -2, +2, +18, -2, +2 and +14 mV. We have not yet told whether this is a state of the circuit or a false solution of the simulation, like the one in which comparator B's outputs and tail sat at about -0.8 V in a run before the output short existed. The row is listed in signoff/pending with these figures.

## Run time

One conversion on its own (stage_op cut to one conversion, with its operating point and signoff's set-up, each run alone on one core) took 29.6, 25.8 and 30.6 s at typical, slow_hot_low and fast_cold_high, and each further conversion adds about 15 s.

| run | typical (s) | slow_hot_low (s) | fast_cold_high (s) |
|---|---|---|---|
| stage_op, four conversions | 97 | 76 | 76 |
| stage_residue, seventeen conversions, four of them with a 5.5 us period | 310 | 274 | 306 |

These are from the sign-off run of the same clean CI run, two runs at a time on two cores: 1139 s in all against the 12 minutes that the plan gives the stage benches. The spec group went from 234 to 289 s before the stage to 790 s, the faults group to 221 s (cmfb_quarter_width reruns stage_op at the three corners), and the whole CI run from 914 to 1610 s. stage_residue cannot lose a conversion without losing a code bin or a settling edge, so the plan's figure is listed in signoff/pending as missed. stage_ramp adds 29 conversions at each corner. Its run at typical in the transitions table above took 816 s, three runs at a time on a machine that ran other simulations too, about 28 s a conversion.
