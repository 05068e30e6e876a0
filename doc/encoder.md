# Encoder

The encoder turns the four held comparator decisions A, B, C and D into the stage's 3-bit code D2 D1 D0. It is static CMOS of thick-oxide devices: D2 is A through two inverters, and D1 and D0 are the inverted carry and sum of a mirror full adder on B, C and D, each through an inverter. So D1 = MAJ(B, C, D) and D0 = B xor C xor D, the code is 4A plus the number of ones among B, C and D, and that is what the DAC applies in P2: A picks the sign, and each of B, C and D that tripped adds one unit. A bubble (a pattern that is not a thermometer code, such as B low with C high) still gives the count of ones, the same units that the DAC switches, so code and residue never disagree.

xschem/encoder_cell.py is the one source of the cell, hand-written. With xschem/logic.py it writes the schematic and symbol (xschem/encoder.sch, xschem/encoder.sym) and the layout record (layout/encoder.json), all generated and committed; layout/encoder.tcl draws the layout from the record with layout/logic.tcl.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V, 0 V |
| A | in | comparator A's held decision, the sign |
| B, C, D | in | comparators B, C and D's held decisions |
| D2 | out | A |
| D1 | out | MAJ(B, C, D) |
| D0 | out | B xor C xor D |

## Sizes

Every device is one finger of W = 2 um and L = 0.5 um, nfet_g5v0d10v5 or pfet_g5v0d10v5.

| group | devices | function |
|---|---|---|
| carry | MCN1 to MCN5, MCP1 to MCP5 | inverted majority of B, C and D |
| sum | MSN1 to MSN7, MSP1 to MSP7 | inverted parity of B, C and D, from the inverted carry |
| outputs | ID1, ID0, IA, ID2 (an NMOS and a PMOS each) | output inverters, and A through two |

32 devices in all. The cell is 39.9 by 33.2 um (1,325 um2), each group in its own tap ring, all in one row.

## Benches and tests

| check | what it holds | where |
|---|---|---|
| encoder_truth | the extracted encoder at each corner, all 16 patterns of A B C D, each held 50 ns and read 1 ns before the next; the row holds the number of patterns whose code is not 4A plus the ones of B, C and D, or whose outputs sit inside the middle 80% of the supply, at 0 | signoff/stage.toml, own bench and row |
| Table 1 | the eight codes of Table 1 of the paper, recomputed from the comparator rule (A against 0, B, C and D against sign(A) times 0.25, 0.5 and 0.75 V) for an input in each of the eight bins and from the encoder rule, against the table as copied from the paper's text | tests/test_encoder_table.py |

tests/fixtures/table1.txt is written by tests/fixtures/copy_table1.py, which copies the table's lines unchanged from the paper's text in the references; the test reads only the fixture. The cases that must be reported are a wrong table row, an inverted A column, B's and D's thresholds swapped (which gives bubble patterns), a wrong code from the encoder, and a garbled, short, long or empty fixture.

Together the two tie the drawn encoder to Table 1: the test shows that Table 1 is the comparator rule followed by 4A plus the ones, and encoder_truth shows that the extracted transistors compute 4A plus the ones for all 16 patterns, the 8 of Table 1 and the 8 bubbles.

## Results

From the `signoff run signoff/stage.toml` of a clean .ci/run of commit 84528e6, on the extracted encoder:

| corner | mismatches | codes of the 16 patterns, 0000 to 1111 |
|---|---|---|
| typical | 0 | 0 1 1 2 1 2 2 3 4 5 5 6 5 6 6 7 |
| slow_hot_low | 0 | the same |
| fast_cold_high | 0 | the same |

DRC: no violation. LVS: 32 devices and 9 ports match. Both from the same run.

Not run: Monte Carlo of the encoder (static logic with full-swing inputs has no analog figure to move), and its supply current, which the stage's own supply bench will measure.
