# OTA

The stage's OTA is the fully differential telescopic cascode that reigm sizes from sizing/ota.toml, with a split tail, replica-made bias voltages and a switched-capacitor CMFB. doc/reigm.md describes the circuit and how it is sized. This page covers the cell as the stage uses it: its ports, its sizes, its benches and its mismatch budget.

sizing/ota.json is the one source of the cell. `make sizing` writes it, and the schematic (xschem/ota.sch, by `reigm schematic`) and the layout generator (layout/ota.tcl) both read it, so a new sizing gives a new schematic and layout without edits.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V, 0 V |
| IBIAS | in | 1 uA, sunk by the cell |
| INP, INN | in | inputs; the stage's summing nodes |
| P1, P2 | in | sample and amplify phases, 0 to VDD, for the CMFB refresh |
| VCM | in | output common-mode reference, 1.65 V |
| CMFB | inout | CMFB control node, the gate of the sense device; the stage leaves it to the cell's capacitors, a bench may drive it |
| VCMI | out | input common mode, for the reset of the summing nodes in P1 |
| OUTP, OUTN | out | outputs, OUTP - OUTN = A (INP - INN) |

## Sizes

Every transistor but the CMFB switches is fingers of 2 um, each its own instance in the schematic.

| devices | fingers | L (um) | role |
|---|---|---|---|
| M1A, M1B | 12 each | 0.6 | input pair |
| M2A, M2B | 8 each | 1.0 | NMOS cascodes |
| M3A, M3B | 8 each | 0.8 | PMOS cascodes |
| M4A, M4B | 12 each | 1.5 | PMOS loads |
| M5 | 12 | 4 | fixed tail, 12 mirror units of 0.5 uA |
| M6 | 8 | 4 | CMFB sense device |
| M1R to M6R | 6, 4, 4, 6, 3, 2 | as the OTA | VBREF half circuit, the OTA at a quarter of its current |
| MB1, MB2, MB3 | 2, 1, 1 | 4, 4, 1.5 | IBIAS diode, VBP feed, VBP diode |
| MV1, MV2 / MN1, MN2 / MP1, MP2 | 1 each | as the devices they copy | VCMI, VCN and VCP branches |
| S1TN, S1TP, S2TN, S2TP, S1B, S2B | 1 each, of 0.42 um | 0.5 | CMFB switches |
| I1N, I1P, I2N, I2P | 1 each | 0.5 | P1B and P2B inverters |

The resistors RT, RN and RP are 627 kOhm, 1.45 MOhm and 762 kOhm of res_xhigh_po_0p69, Cc and Cr are 50 fF MIM squares, and CV is a 250 fF MIM square (11.03 um) from VCMI to VSS. Each row of matched devices (input pair, both cascode pairs, loads, tail) has a dummy finger at each end, which the schematic carries too, with every terminal on its rail.

Note that the kit's m= is not a safe way to draw the fingers. The currents come out right, but the kit's mismatch draws one threshold for a whole m= instance, because the LVS netlist passes m and no mult. A schematic with m=12 devices gave an output common-mode sigma of 22.6 mV over 30 samples, where the per-finger schematic gave 9.0 mV (both `signoff sim signoff/stage.toml ota_ocm --schematic`, with a six-period version of the bench).

## Layout

layout/ota.tcl places every finger as its own kit device (nf 1, at the finger width of the parameter file) and routes the cell with metal1 and metal2 tracks, metal3 columns and metal4 bridges. The cell is 139.0 by 68.8 um (9566 um2). Its rows, from the bottom up, are:

| row | contents |
|---|---|
| 1 | the tail: M5, M6, M6R, M5R, M6, M5, so that M6 sits beside its replica, with a dummy at each end |
| 2 | the input pair in ABBA order with a dummy at each end, then M1R and the NMOS bias devices |
| 3 | the NMOS cascodes, M2R and the NMOS CMFB switches |
| 4 | the PMOS cascodes, M3R, the PMOS bias devices and the PMOS switches |
| 5 | the PMOS loads and M4R |

Each group has its own tap ring, tied to VSS or VDD, with an n-well around the PMOS groups. The resistors lie in one ringed block to the right, with the five MIM capacitors above it beside the switches. The input row is turned so that the INP and INN gate tracks face the tail row, away from the outputs, and a VSS track runs between them. In the extracted netlist INP and INN have no capacitance to OUTP or OUTN, and 1.8 fF to each other. INP and INN are metal2 pins on the left edge, VSS and IBIAS metal3 pins on the bottom edge and the other ports metal3 pins on the top edge.

When a sizing leaves the router no room, the generator stops with the net it could not route, so make fails rather than writing an open net.

## Benches

| bench | what it does | figures |
|---|---|---|
| ota_ac | .op and .ac with the CMFB closed by its continuous-time equivalent (CMFB = VBREF + the output common-mode error), P2 high, each output loaded by CL and the stage's Cf in series with Cs | dc_gain_db (the ota_gain row), pm_deg (the phase_margin stretch row, with beta from the OTA's own input capacitance at 1 MHz), gbw_mhz (at 100 times the -3 dB frequency), gm1_us (from the short-circuit output current), supply_ua, tail_v, vcmi_v, vbref_v, ocm_ct_v |
| ota_ocm | the cell's own SC CMFB clocked at 1 MS/s in a flip-around loop with the stage's Cs = 875 fF and Cf = 125 fF, ideal switches, zero input; ten periods | ocm_v, (OUTP + OUTN)/2 at 9.99 us, just before P2 ends; ocm_drift_mv, its change over the last period; cmfb_v, vbref_v, tail_v, supply_ua |

The ota_ocm bench starts the CMFB node and the outputs near their settled values, because the CMFB node has no DC path. Each P2 then halves what is left of the error, and over the last period ocm_v moves by 0.25 mV at most. The transient takes steps of at most 10 ns, which moved ocm_v by 0.4 mV against 0.5 ns steps and cut a run of six periods on the extracted netlist from 19 s to under 4 s. One run of the ten periods takes 5.3 s on the extracted netlist (one sample, run alone on this machine). The rows ota_ocm (every corner) and ota_ocm_samples (30 samples at tt) hold ocm_v to 1.60 to 1.70 V.

## Results

Schematic figures are from `signoff sim signoff/stage.toml ota_ac --schematic --corner C` and `... ota_ocm --schematic --corner C`, extracted figures from the same runs without --schematic after `make layouts` and `signoff extract signoff/stage.toml ota`, and the predictions from sizing/ota.json. The signoff corners have the specification's resistor and capacitor corners, which reigm's tables at ss and ff do not, so the tail voltage moves more there. The extraction is capacitance only, so the DC gain does not move. The wiring adds about 15 fF at each input (Cin of 62 fF against 46 fF on the schematic) and some load at the outputs, which costs 12% of the GBW.

| corner | figure | reigm | schematic | extracted |
|---|---|---|---|---|
| typical | DC gain (dB) | 74.4 | 74.2 | 74.2 |
| | phase margin (deg) | 89.7 | 89.7 | 89.5 |
| | gm1 (uS) | 106.7 | 103.9 (short-circuit current) | 103.9 |
| | GBW (MHz) | 23.3 | 22.9 | 20.1 |
| | supply (uA, with IBIAS) | 17.4 | 17.4 | 17.4 |
| | ocm_v (V) | 1.650 (continuous-time) | 1.652 | 1.650 |
| slow_hot_low | DC gain (dB) | 72.5 | 72.3 | 72.3 |
| | GBW (MHz) | 19.6 | 19.1 | 16.8 |
| | phase margin (deg) | 89.7 | 89.8 | 89.7 |
| | ocm_v (V) | 1.650 | 1.650 | 1.649 |
| fast_cold_high | DC gain (dB) | 76.6 | 76.3 | 76.3 |
| | GBW (MHz) | 29.5 | 29.3 | 25.7 |
| | phase margin (deg) | 89.7 | 89.6 | 89.4 |
| | ocm_v (V) | 1.650 | 1.654 | 1.653 |

The SC CMFB settles between 1.3 mV below and 3.4 mV above the continuous-time value (1.650 V) on the extracted cell. What is left is charge injection of its switches, which reigm does not predict (see Systematic output common mode). The bench cannot print the current of each branch on the extracted netlist, where the devices are renumbered, so it prints the supply current and the bias node voltages instead.

## Systematic output common mode

In steady state the SC CMFB holds Cr at VCM minus VBREF as they stood when P1 fell, so any charge that a switch leaves on Cr, and any disturbance of VBREF at that instant, reaches the output common mode one to one. With CMFB switches of 2 um the cell alone settled 10 to 35 mV high (ota_ocm on the schematic, 1.672, 1.661 and 1.684 V), while the stage settled within 5 mV of 1.650 V. We found the parts in probe runs, each on a copy of the netlist in which one group of switches was made ideal. The devices of that group stayed on the clock nets, with their channels moved to a node of their own, so the edges kept their load. The stage figures are the last of eight conversions, so the CMFB has settled.

| group made ideal | run | typical (mV) | slow_hot_low (mV) | fast_cold_high (mV) |
|---|---|---|---|---|
| S1B | ota_ocm, schematic | -63.6 | | |
| S2B | ota_ocm, schematic | +52.0 | | |
| S1TN, S1TP | ota_ocm, schematic | +31.2 | | |
| S2TN, S2TP | ota_ocm, schematic | -31.0 | | |
| all CMFB switches | ota_ocm, schematic | -22.2 | | |
| all CMFB switches | stage_op | -16.0 | -9.2 | -36 |
| summing-node reset (SRP, SRN) | stage_op | +17.0 | +10.4 | +23 |
| output reset (SON, SOP) | stage_op | -0.3 | -0.1 | |
| feedback flip (SF) | stage_op | -0.6 | | |
| the OTA's P1 and P2 with near-instant edges | stage_op | -20 | -2.0 | -41 |

At fast_cold_high the stage's last conversions scatter by about 4 mV, so those figures are rounded to the millivolt. The terms of the four switches are large and of both signs, and they leave about +22 mV in the cell alone. In the stage the summing-node reset took most of it back. When P1E falls, its two NMOS switches leave their channel charge on VCMI, and VCMI dropped by 0.25 V. VCMI drives the gate of the replica's input device M1R, so VBREF rose by about 14 mV in the 5 ns before P1 fell and S1B sampled it (1 mV with an ideal reset). The two terms cancelled within a few mV at every corner, but the result moved by up to 41 mV with the speed of the clock edges.

The cell now draws each CMFB switch as one finger of 0.42 um (the design choice switch_width), which cuts its channel and overlap charge by about five, and its few kOhm still settle 50 fF within a few ns. CV holds VCMI (the choice vcmi_cap, 250 fF), and the stage draws its summing-node reset at 0.42 um too. With these the stage settles at 1.6472, 1.6464 and 1.6484 V (typical, slow_hot_low, fast_cold_high, eight conversions of the stage_op deck on the schematic), and sharp edges move it by -2.9 and -6.1 mV at typical and fast_cold_high.

stage_op itself judges the third and fourth conversions. It now starts the CMFB node at VBREF and the summing nodes at VCMI, both from an operating point, and reports 1.6482, 1.6470 and 1.6477 V (typical, slow_hot_low, fast_cold_high, `signoff sim signoff/stage.toml stage_op --schematic --corner C`), its two judged conversions within 1.2 mV of each other. From the earlier fixed start (CMFB at 0.97 V, where VBREF is 0.934 V at slow_hot_low) it reported 1.6385 V there, still settling.

Note that the stage_op deck can land on a false solution. With the 0.42 um switches but without CV, the typical run jumped at a fall of P1E to VCMI = 4.19 V and 745 V at the top of RT, and stayed there. The same netlist with method=gear, or with CV, ran clean. Such a run shows it in its figures: a residue far from 0.6 V and a supply current of -22 mA from VDD.

## Output common-mode mismatch budget

The SC CMFB holds CMFB at VBREF plus the output common-mode error, so any difference between the gate voltage that the sense device needs and VBREF reaches the output one to one. We budget a sigma of 10 mV for it, a third of what is left of the 50 mV window after the 20 mV of systematic offset that the cell had when the budget was set. It now has 4 mV at most.

IBIAS and VBP errors reach the OTA and its replica alike, because the replica is the OTA at a quarter of the current in every branch (loads, fixed tail and sense device), so their effect cancels. What remains is the threshold mismatch of the sense devices, the fixed tails and the loads. reigm predicts it from the Pelgrom coefficients of its tables, with each threshold weighted by gm over the sense device's gm of its own half, and takes the largest replica ratio (the least current) that meets the budget. The sensitivities below were measured in a probe run, by shifting each device's threshold by 1 mV in the typical ota_ac deck (an alter of delvto, not kept as a test).

| device | area (um2) | sigma of VT (mV) | sensitivity, measured (mV/mV) | share of the output sigma (mV) |
|---|---|---|---|---|
| M4A, M4B | 36 each | 2.15 | +1.23 each | 2.6 each |
| M4R | 18 | 3.04 | -2.53 | 7.7 |
| M5 | 96 | 0.84 | +1.19 | 1.0 |
| M5R | 24 | 1.68 | -1.19 | 2.0 |
| M6 | 64 | 1.03 | +1.01 | 1.0 |
| M6R | 16 | 2.06 | -1.01 | 2.1 |
| the bias and replica branches | | | below 0.025 | |

The root sum is 9.1 mV, and reigm's prediction in sizing/ota.json is 9.0 mV. The 30 fixed-seed samples of ota_ocm_samples gave a sigma of 9.0 mV on the schematic (`signoff sim signoff/stage.toml ota_ocm --schematic --corner typical`, 1.634 to 1.669 V, mean 1.651 V) and 9.3 mV on the extracted layout (`signoff sim signoff/stage.toml ota_ocm --samples 30`, 1.635 to 1.675 V, mean 1.650 V), all inside the row. With the earlier 2 um switches the extracted samples had a mean of 1.671 V and a sigma of 8.5 mV. A replica at 1/6 of the current would have given 12.2 mV and one at 1/8 15.4 mV, so the replica takes 2.9 uA of the budget.

## Faults

| fault | patch | expected | result |
|---|---|---|---|
| cmfb_quarter_width | M6 fingers of 0.5 um in sizing/ota.json | spec:output_cm of the stage fails (Stage, Results) | on the extracted cell alone, ota_ocm moved to 1.883, 1.948 and 1.819 V (typical, slow_hot_low, fast_cold_high), outside its row too |
| input_pair_min_length | M1 at L = 0.5 um in sizing/ota.json | spec:ota_gain, not expected to fail | not caught: the gain fell to 70.5, 68.9 and 72.4 dB, above the 60 dB row, so it stands in signoff/pending |

The results of input_pair_min_length are from the faults group of the sign-off run of .ci/run, which applies each patch to a copy, rebuilds the schematic and the layout with `make -B xschem/ota.sch build/netlist/ota.spice build/gds/ota.gds`, extracts it and runs the row's bench. The figures of cmfb_quarter_width are from the same steps on the present sizing, ending in `signoff sim signoff/stage.toml ota_ocm --corner C` on the extracted cell. Its fault entry now rebuilds the stage and is judged at the stage's output_cm row.
