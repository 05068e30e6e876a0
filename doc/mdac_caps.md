# MDAC capacitor array

The array holds both sides of the flip-around MDAC on cap_mim_m3_1. The unit is Cu = 125 fF, drawn as two half units of 5.44 by 5.44 um (62.5 fF at the typical 2 fF/um2 with 0.15 um of edge growth). Per side, Cf is one unit and Cs is seven, split into the A group (4 units) and B, C and D (1 unit each), so the ideal gain is 8.

## Floorplan

The 32 half units sit in a 4 by 8 core inside a closed ring of 28 dummy half units. Rows 0 and 3 hold the P side and rows 1 and 2 the N side. Row 3 is row 0 turned by 180 degrees about the array centre, and row 2 is row 1 turned, so every group is an even number of half units placed point-symmetric about the centre and has its centroid there.

| row | side | columns 0 to 7 |
|---|---|---|
| 3 | P | A D A C F A B A |
| 2 | N | A D A C F A B A |
| 1 | N | A B A F C A D A |
| 0 | P | A B A F C A D A |

The summing nodes run on metal4. Each top plate has a short leg into a channel, and the bus in that channel lies over a grounded metal3 shield. The P buses are in the two outer channels, next to the dummy rows, and the N bus is in the channel between the two N rows, so the two sides stay apart. The shields keep 1.34 um from every MIM (capm.11), which is why those three channels are wider than the other two. The bottom plates leave each unit through a via2 into a metal2 track under the plates, and each group has a metal1 spine that ends in its pin below the array. The metal3 plates and shields therefore screen every bottom-plate wire from the buses.

The dummies have both plates on VSS, which is also the shield net and the substrate tap.

| port | layer | function |
|---|---|---|
| SUMP, SUMN | metal4 | summing nodes (top plates) |
| BFP, BAP, BBP, BCP, BDP | metal1 | bottom plates of Cf and the A, B, C and D groups, P side |
| BFN, BAN, BBN, BCN, BDN | metal1 | the same, N side |
| VSS | metal3 | dummies, shields and substrate |

## Results

The bench mdac_gain puts the extracted array in a flip-around with an ideal amplifier and ideal switches, and reads the gain of each side from a 0.25 V differential input. It also measures, by .ac at 1 MHz, the capacitance from each summing node to its Cf bottom plate beyond two kit half units, and to all nets of the other side. The figures below come from `signoff run signoff/stage.toml` on the array as committed with this document.

| figure | typical | slow_hot_low | fast_cold_high | row |
|---|---|---|---|---|
| gain_p | 7.9958 | 7.9963 | 7.9951 | 7.96 to 8.04 |
| gain_n | 7.9987 | 7.9989 | 7.9985 | 7.96 to 8.04 |
| Cf, P side (fF) | 131.9 | 151.0 | 114.4 | |
| Cf beyond two half units, P side (fF) | 6.90 | 6.90 | 6.90 | |
| Cf beyond two half units, N side (fF) | 6.85 | 6.85 | 6.85 | |
| SUMP to N side (fF) | 3.35 | 3.35 | 3.35 | |
| SUMN to P side (fF) | 3.38 | 3.38 | 3.38 | |

Most of the 6.9 fF beyond the kit's value is the fringe between the two plates that Magic extracts for every half unit (about 3 fF each), so it scales Cs and Cf alike and costs no gain. The gain error that remains is under 0.07%, against the 0.3% that the residue gain budget gives to coupling. Most of the 3.4 fF to the other side is SUMP to SUMN, which moves no charge in a differential stage.

The unit test tests/test_mdac_caps.py measures each group of the extracted array by .ac and compares it with the hand calculation (125 fF for Cf and 875 fF for Cs per side). The extracted values lie 5 to 6% above it because of the fringe term, and the group ratios agree within 0.5%.
