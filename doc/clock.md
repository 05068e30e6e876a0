# Clock generator

The clock generator derives every phase of one conversion from the rising edge of CLK. A sample timer sets the length of P1, and a chain of current-starved delay cells, biased from the stage's VBN, places the edges that follow the fall of P1: LA, SW, LBCD and P2. The falling edge of CLK is never used, so any duty from 30 to 70% gives the same phases.

We end P1 with an internal delay rather than with the falling edge of CLK because a 50% CLK falls at 500 ns, which leaves less than 500 ns for P2 after the decisions. The timer is a delay cell like the others, with a longer starve and a MIM on its ramp node: a current from the VBN mirror discharges the node, and a detector with a weak hold current trips when the node has fallen about a PMOS threshold. The detector then pulls the node down the rest of the way, so the slow ramp never meets an unstarved gate and draws little crowbar current, which is what the plan's Schmitt trigger was for.

xschem/clock_cell.py is the one source of the cell, hand-written. With xschem/logic.py it writes the schematic and symbol (xschem/clock.sch, xschem/clock.sym) and the layout record (layout/clock.json), all generated and committed; layout/clock.tcl draws the layout from the record with layout/logic.tcl.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V, 0 V |
| CLK | in | 1 MHz, 0 to VDD, any duty from 30 to 70%; only its rising edge counts |
| VBN | in | gate of the stage's IBIAS diode; every delay cell's starve device mirrors it |
| P1, P1B | out | sample phase and its complement |
| P1E | out | early end of sampling, falls before P1 |
| PR, PRB | out | output reset and its complement; high from the start of P1 until LBCD |
| LA | out | strobe of comparator A |
| SW | out | tap select of B, C and D |
| LBCD | out | strobe of B, C and D |
| P2, P2B | out | amplify phase and its complement |

## Design

One conversion, from the rising edge of CLK:

| step | edge | made by |
|---|---|---|
| 1 | RUN rises | edge detector: ARM is set while CLK is low, and CLK rising with ARM set sets RUN, which clears ARM |
| 2 | LA, SW, LBCD and P2 fall, in that order | RUN resets D1 at once; each delay cell's detector, once reset, lets the next cell's ramp node back up |
| 3 | P1 rises, PR rises | D6 starts when P2B rises, so P1 follows P2 by a delay; PR is set by D6's detector |
| 4 | P1E falls | the timer DT trips, about 345 ns after RUN rose |
| 5 | P1 falls | D0 after the trip, which ends RUN |
| 6 | LA rises | D1 after P1 falls (P1B high and RUN low) |
| 7 | SW rises | D2 after LA |
| 8 | LBCD rises, PR falls | D3 after SW |
| 9 | P2 rises | D4 after LBCD |

A delay cell has one PMOS per input that precharges its ramp node X, a starve NMOS on VBN above the input NMOS stack (so X shares no charge with the stack when the inputs rise), a detector PMOS from X to the output Y, a snap NMOS pair that pulls X to VSS once Y is high, and a reset pair that pulls Y low once X is back up. The reset pair is in series with an NMOS on X, so it never fights the detector. LA, SW and LBCD are the detectors' outputs themselves; P1, P2 and their complements come from inverters on X6 and X4, each complement from the phase through one more inverter, and P1E is NOR(X6, TRIP). PR and PRB are a NOR latch, set by D6's detector and cleared by LBCD. A 20 by 20 um MIM decouples VBN inside the cell, so the edges of the delay cells, which couple into VBN through the starve devices' gates, do not move the shared bias (in a probe of an earlier sizing on the schematic at typical, VBN swung between 0.87 and 1.04 V around the edges without it).

## Sizes

All devices are thick-oxide, fingers of W = 2 um, L = 0.5 um unless the table says otherwise.

| cell or group | starve | other | delay it sets |
|---|---|---|---|
| DT, sample timer | 2 in series, L = 4 um | MIM 3.5 by 3.5 um on XT; hold of 3 in series, L = 4 um | RUN to P1E, about 345 ns |
| D0 | 1, L = 0.75 um | | P1E to P1 |
| D6 | 1, L = 0.5 um | inputs RUN and P2B | P2 to P1 |
| D1 | 2, L = 1 um | inputs RUNB and P1B | P1 to LA |
| D2 | 1, L = 1 um | | LA to SW |
| D3 | 1, L = 1.25 um | | SW to LBCD |
| D4 | 1, L = 1 um | | LBCD to P2 |
| edge, run | | ICK of L = 1 um (less crowbar on the CLK edges), two NOR2, an AOI21 and a NOR2 | |
| sample_out, amplify_out, reset_out | | inverters IP1, IP1B, IP2, IP2B, NOR2 GP1E, GPR, GPRB | |
| CVBN | | MIM 20 by 20 um on VBN | |

106 transistors and 2 MIM capacitors. The layout is 78.0 by 129.0 um (10,071 um2), clean in DRC, and in LVS 108 devices and 14 ports match (the same run as under Results): each group in its own tap ring, the groups in three rows, the two MIMs in a row of their own on top. That is more than twice the plan's 4,000 um2 for the clock generator, the switches and the encoder together; the area row of the stage is a stretch row and already listed.

## Gate loads

The bench clock_phases drives each phase with a capacitor. gate_loads measures what the stage will put there: it walks one conversion through the extracted comparators, the extracted OTA and array, and the stage's switches and DAC drivers as they are planned (W = 2 um transmission gates, one per unit, and AND gates for the drivers), with every edge 20 ns from the next, and divides the charge each phase's source delivers over 10 ns from its edge by VDD. Each load row holds the larger of the rising and falling edge at most at the capacitor in clock_phases, which is the largest extracted load over the corners plus 2%, rounded up to 5 fF. The schematic column is from `signoff sim signoff/stage.toml gate_loads --schematic` at each corner, the extracted one from the `signoff run signoff/stage.toml` of a clean .ci/run of commit 84528e6.

| phase | schematic cells, largest of three corners (fF) | extracted cells, largest of three corners (fF) | capacitor in clock_phases (fF) |
|---|---|---|---|
| P1 | 105.4 | 180.5 | 185 |
| P1B | 36.3 | 52.5 | 55 |
| P1E | 33.3 | 65.4 | 70 |
| PR | 3.1 | 3.1 | 5 |
| PRB | 2.7 | 2.7 | 5 |
| LA | 38.6 | 63.3 | 65 |
| SW | 34.1 | 82.6 | 85 |
| LBCD | 116.2 | 190.0 | 195 |
| P2 | 68.9 | 81.4 | 85 |
| P2B | 4.3 | 4.4 | 5 |
| all | 443 | 726 | 755 |

The extracted loads are 1.0 to 2.4 times the schematic ones: each comparator's phase inputs reach its internal phase inverters and switches over about 8 to 25 fF of wiring. The stage's wiring between the cells is not in these figures; the stage's own benches will carry it.

## Results

From the `signoff run signoff/stage.toml` of a clean .ci/run of commit 84528e6, on the extracted clock generator with the capacitors above, in ns unless the row says otherwise. Every row is met but the supply current.

| row | limit | typical | slow_hot_low | fast_cold_high |
|---|---|---|---|---|
| clock_p1e_before_p1, P1E before P1 | 2 | 11.2 | 13.7 | 8.9 |
| clock_p1_to_la, P1 to LA | 6.7 | 15.4 | 18.4 | 12.4 |
| clock_la_to_sw, LA to SW | 10 | 19.9 | 23.4 | 16.1 |
| clock_sw_to_lbcd, SW to LBCD | 16.7 | 26.9 | 30.8 | 22.8 |
| clock_lbcd_to_p2, LBCD to P2 | 10 | 19.0 | 22.3 | 15.5 |
| clock_pr_before_p2, PR before P2 | 2 | 18.9 | 22.2 | 15.5 |
| clock_p2_before_p1, P2 before P1 | 2 | 9.4 | 13.9 | 6.2 |
| clock_p2_length, P2 (ns) | 500 | 566.1 | 541.6 | 579.7 |
| clock_p2_length_duty, P2 at 30% and 70% duty (ns) | 500 | 566.2, 566.1 | 541.6, 541.6 | 579.8, 579.7 |
| SW falls before P1 rises (no row) |  | 12.1 | 17.5 | 8.2 |
| P1 length, P1 rise to P1 fall (no row) |  | 349.4 | 357.8 | 351.7 |
| supply_current_clock (uA, at most) | 4 | 6.73 | 6.06 | 7.42 |

The gaps and the P2 length hold at every corner; the least margins are 8% in the P2 length at slow_hot_low and 36% in SW to LBCD at fast_cold_high. With a CLK of 30% and 70% duty the phases are the same to within 0.1 ns, since only the rising edge counts.

The complement of each phase switches with it. The largest skew between a phase and its complement, at either edge, no row yet:

| pair | typical (ns) | slow_hot_low (ns) | fast_cold_high (ns) |
|---|---|---|---|
| P1, P1B | 0.82 | 1.10 | 0.62 |
| PR, PRB | 0.69 | 0.92 | 0.51 |
| P2, P2B | 0.46 | 0.61 | 0.36 |

P1B and P2B are their phases through one more inverter, and PRB is the other gate of PR's latch, so each skew is about one gate's delay: 0.6 to 1.1 ns for P1B behind the heavily loaded P1, less for the lightly loaded PRB and P2B. From the same run.

## Supply current

The row supply_current_clock, at most 4 uA, is not met: 6.73, 6.06 and 7.42 uA at typical, slow_hot_low and fast_cold_high (the `signoff run signoff/stage.toml` of a clean .ci/run of commit 84528e6). signoff/pending holds it under the locked row stage:spec:supply_current*, whose reason names it with this figure, and the row's out_of_reach names the three attempt records in doc/attempts.

What it takes, at fast_cold_high (3.6 V, 1 MHz):

| part | current (uA) | from |
|---|---|---|
| the gate loads alone, 755 fF of capacitors | 2.72 | hand: 755 fF times 3.6 V times 1 MHz |
| the cell's own devices and their crowbar | 2.06 | `signoff sim ... clock_phases --schematic` with the same loads (4.78 uA) less the loads |
| the wiring of the layout, about 375 fF on the cell's own nets, and the crowbar of its slower edges | 2.64 | the extracted run (7.42 uA) less the schematic run |

The loads alone are two thirds of the 4 uA. The plan's budget of 4 uA at 3.6 V for the clock generator, the switch drivers and the encoder (CV f of about 1.1 pF) assumed the gate loads of the schematic; the measured blocks leave about 13 uA of the stage's 40 uA, so the 3.4 uA over the row comes from there, and the stage's own supply row will hold the whole. A smaller share would take a denser layout (the router of layout/logic.tcl gives the cell's own nets 10 to 50 fF each, about as much as their devices) and phases that recycle the charge between each phase and its complement.

The attempts, each at fast_cold_high:

| design | loads | schematic (uA) | extracted (uA) |
|---|---|---|---|
| starve of L = 4 um with up to 8 fingers, delays of 13 to 34 ns on the schematic | estimated, 557 fF | 4.48 | |
| one or two starve fingers of L = 0.5 to 2 um, LA, SW and LBCD from the detectors, VBN decoupled, CLK inverter of L = 1 um | schematic gate loads, 465 fF | 3.62 | |
| the same | extracted gate loads, 750 fF | 4.69 | 7.37 |
| the same, as committed | 755 fF (LBCD 195 fF) | 4.78 | 7.42 |
| PR latch of NAND gates on the snapped ramps | extracted, 750 fF | 4.88 | |
| P1 inverter of two fingers | extracted, 750 fF | 4.78 | |
| one ring for each family of delay cells instead of one for each cell | extracted, 750 fF | | 8.22 (440 fF of wiring) |

These are runs of `signoff sim signoff/stage.toml clock_phases` at fast_cold_high during the design, with and without `--schematic`, except the extracted figures of the last two lines, which are the signoff runs of clean .ci/runs of commits b51472c and 84528e6.

## Plan and measurement

- The plan gave each delay cell a MIM load so that its delay would hardly move over the corners. We drew the delays without MIMs, since a MIM large enough to dominate would have doubled each cell's charge; the delays are set by the devices and the wiring, which the extraction doubles. They move by about -20% and +20% from typical to fast_cold_high and slow_hot_low on the extracted cell, more than the plan's 10%, with the starve devices of L = 0.5 to 1.25 um tracking the VBN diode of L = 4 um less closely than equal lengths would.
- The timer's MIM is 24.5 fF against about 38 fF of wiring on its node, so the sample time follows the wiring and the starve current more than the MIM corners. P1 lasts 349 to 358 ns (the plan: about 365 ns), and P2 542 to 580 ns (the plan: about 523 ns at slow_hot_low).
- The design holds on the extracted cell and not on the schematic: on the schematic at fast_cold_high P1 to LA is 6.1 ns, LA to SW 8.9 ns, SW to LBCD 13.1 ns and LBCD to P2 8.5 ns, under their rows, and P1 ends at 210 ns (runs of `signoff sim signoff/stage.toml clock_phases --schematic`). Only the extracted cell is signed off, and the layout generator is deterministic, so the wiring is the same in every build.
- PR now falls with LBCD, not 10 ns after it; PR before P2 is then the same gap as LBCD to P2.
- The supply current is 7.42 uA at fast_cold_high against the plan's 4 uA; see Supply current.

## Not run

Mismatch (no Monte Carlo of the delays: the gap rows have margins of 36% or more, and the delays are set by one starve device each), the corner crossings, and the stage's wiring between the cells. The bench's VBN is its own diode with an ideal 1 uA, not the stage's shared diode, whose other loads will damp the kicks further.
