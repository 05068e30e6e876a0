# Reference ladder

The ladder divides REFP - REFN (1 V) into eight equal segments of res_xhigh_po at w = 1.41 um and l = 33.84 um, about 24 squares or 50 kOhm each. The taps T1 to T7 lie at 1.275 V to 2.025 V. Comparator A uses T4 twice, and B, C and D use the pairs T5 and T3, T6 and T2, T7 and T1, which A's result orders.

## Layout

The kit's generator draws all ten bars in one row inside one p-tap guard ring: the eight segments and a dummy at each end. Metal1 links join the heads in series, odd taps at the top and even taps at the bottom. Each dummy has both heads on the VSS strip of its side, so LVS drops it and the schematic holds only the eight segments. Every tap and both ends come down on their own metal2 wire to a row of ports under the ring.

| port | layer | function |
|---|---|---|
| REFP, REFN | metal2 | ladder ends |
| T1 to T7 | metal2 | taps, T1 next to REFN |
| VSS | metal1 | guard ring and dummies |

## Results

The bench ladder_taps runs an operating point of the extracted ladder from {vrefp} and {vrefn} and prints each tap error against the ideal fraction of REFP - REFN. The figures below come from `signoff run signoff/stage.toml` on the ladder as committed with this document, at the three corners and over 30 fixed-seed mismatch samples at the typical corner.

| figure | typical | slow_hot_low | fast_cold_high | 30 samples, worst | 30 samples, sigma | row |
|---|---|---|---|---|---|---|
| T5 - T3 error (mV) | 0.00006 | 0.00006 | 0.00006 | -3.94 | 1.16 | -5 to 5 |
| T6 - T2 error (mV) | 0.00008 | 0.00008 | 0.00008 | -2.93 | 1.12 | -5 to 5 |
| T7 - T1 error (mV) | 0.00011 | 0.00011 | 0.00011 | -1.94 | 0.88 | -5 to 5 |
| T4 error (mV) | 0.067 | 0.067 | 0.067 | -3.21 | 1.26 | -5 to 5 |
| ladder current (uA) | 2.50 | 2.17 | 2.94 | | | printed only |

By hand, a segment is 2000 x (33.84 - 0.06)/1.354 = 49.9 kOhm plus two heads of 68 Ohm, so the ladder draws 1 V/400 kOhm = 2.50 uA at the typical corner, as simulated. The kit gives a segment a mismatch of 4.64%/sqrt(w l) = 0.67%. A tap at the fraction f of the ladder then has a sigma of 1 V x 0.67% x sqrt(f(1 - f)/8), which is 1.19 mV for T4 and T6 - T2 and 1.03 mV for T5 - T3 and T7 - T1. The 30 samples agree with this within their own scatter (about 13% for 30 samples).

The corners move every segment together, so the tap ratios hold to well under a millivolt there. The worst sample (T5 - T3 of sample 9, -3.94 mV) leaves about 1 mV against the 5 mV row.
