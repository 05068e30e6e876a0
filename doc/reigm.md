# reigm

reigm sizes the stage's analog blocks from device tables, in the gm/ID style of Jespers and Murmann. We sweep each thick-oxide device once per process corner, store its small-signal behaviour per um of width, and size a block by picking gm/ID and length for each device and reading the widths off the current density. The tables and lookups come first on this page, then the OTA and the comparator that reigm sizes from them.

## Tables

`reigm sweep` (run by `make tables`) sweeps nfet_g5v0d10v5 and pfet_g5v0d10v5 at the three corners of the specification, each at its own temperature, in ngspice with the kit's combined library.

| corner | process | temperature |
|---|---|---|
| tt | typical | 27 C |
| ss | slow | 85 C |
| ff | fast | -40 C |

Each table is one CSV file in build/tables (nfet_g5v0d10v5_ss.csv, for example) with a JSON sidecar that holds the model library, corner, temperature, ngspice version, finger width, junction sizes and grid. The tables are rebuilt in CI and never committed.

| axis | values |
|---|---|
| L | 0.5, 0.55, 0.6, 0.7, 0.8, 0.9, 1, 1.25, 1.5, 1.75, 2, 2.5, 3, 3.5, 4 um |
| VGS | 0 to 3.3 V in 25 mV steps |
| VDS | 0.05 to 3.3 V in 50 mV steps |
| VSB | 0, 0.3, 0.6, 1.0, 1.5, 2.0, 2.5 V |

All 105 combinations of L and VSB (15 lengths times 7 VSB values) sit in one deck as parallel devices under a nested DC sweep of VGS and VDS, so one table is a single ngspice run. The PMOS is swept with negative voltages and stored as magnitudes (VSG, VSD, VBS).

The device is one finger of 2 um, the width that the layout generators use, with 0.29 um of diffusion on each side (AD = AS = 0.58 um2, PD = PS = 4.58 um), which is what the kit's Magic generator draws for a g5v0d10v5 finger. The width matters because the kit bins its models by finger width (1 to 3 um is one bin) and scales the corner threshold shift with W. A device drawn with another finger width will not match the tables.

| column | meaning | unit |
|---|---|---|
| id_w | drain terminal current per um, junction leakage included | A/um |
| gm_id | gm / ID | 1/V |
| gm_gds | intrinsic gain | |
| ft | gm / (2 pi Cgg) | Hz |
| gm_w, gmb_w, gds_w | small-signal conductances per um | S/um |
| gsub_w | slope with VDS of the impact ionisation current, drain to body | S/um |
| cgg_w | gate capacitance to all other nodes, overlaps included | F/um |
| cgs_w, cgd_w | gate to source and gate to drain, overlaps included | F/um |
| cdd_w | drain capacitance, junction and overlap included | F/um |
| vth, vdsat | the model's threshold and saturation voltage | V |

Note that ngspice's BSIM4 cgg leaves the overlap capacitances out, so the sweep adds cgso and cgdo to it. test_grid_point_against_direct_op compares the total with the gate current of an .ac run.

We measure id_w with an ammeter in each drain rather than reading the model's channel current. The two differ only at very low current, where the drain junction leaks about 0.5 pA/um. In our first sweep, which read the channel current, the long NMOS at VSB = 1.5 V showed a gm/ID of 39.4 at 1e-25 A/um, above 1/UT, which no real device does.

One sweep of one table takes 32.5 s on one core with the 15 lengths (`make bench` at a load average of 0.1 on this machine's 8 cores, 2 of them given to the run), against 17 to 18 s with the earlier 8 lengths. `make tables` built all six tables and both mismatch runs in 36 s on six jobs. From the same `make bench`, `reigm size` takes 2.2 s for the stage's OTA and 5.6 s for its comparator, a shell `reigm lookup` 0.31 s, and design lookups from Python run at 4,700 a second; sizing is held up by the lookups (10,359 for the OTA, 24,588 for the comparator, half of the OTA's repeated and answered from a cache).

## Mismatch

The same command runs 50 diode-connected pairs per length of each device at tt with the kit's mismatch models (library section tt_mm, seed 1), each pair at 1 uA. The Pelgrom coefficient is the sigma of the VGS difference times sqrt(W L), and it goes to DEVICE_mismatch.csv beside the tables, per length and pooled over the lengths in the sidecar.

The kit only varies the threshold, by sw_mm_vth0 / sqrt(W L) per device, so the pair coefficient should be sqrt(2) times that value.

| device | sw_mm_vth0 | hand value for a pair | measured, pooled | spread over lengths |
|---|---|---|---|---|
| nfet_g5v0d10v5 | 8.2 mV um | 11.6 mV um | 11.7 mV um | 9.7 to 13.2 mV um |
| pfet_g5v0d10v5 | 12 mV um | 17.0 mV um | 17.1 mV um | 14.4 to 20.0 mV um |

The measured values are from `make tables`, whose runs read the kit's ngspice start-up file (ngbehavior hsa) as every reigm run does; without it the same seed drew other samples. With 50 pairs one length's sigma scatters by about 10%, so the spread over lengths is sampling and not a trend.

## Lookups

A design lookup asks for the operating point at a gm/ID, for a given L, VDS and VSB. A corner lookup asks for it at a current density (id_w), because in a finished circuit the bias holds the current and not gm/ID. We size every block at one corner with design lookups and evaluate the other corners with corner lookups at the same current density.

The example below shows why. An NMOS input device sized at gm/ID 16 (L = 1 um, VDS = 0.3 V, VSB = 0) runs at 0.374 uA/um at tt. At ss and 85 C the same current density gives gm/ID 13.5, and a gm/ID of 16 does not exist there at all, since the weak-inversion peak at that bias is 15.4 (test_slow_corner_at_the_typical_current_density).

For each grid point of L, VDS and VSB the lookup works on one curve of the table along VGS. A lookup by current density or by VGS has one answer on that curve and is refused only where the current is mostly leakage. We take the curve's own current at VGS = 0 as its leakage, since the channel is off there and what flows is the drain junction's reverse current, and a point is refused where that is more than half of its terminal current. The limit lies at a median of 2.9 pA/um for the NMOS and 2.8 pA/um for the PMOS over the typical table's curves. In the direct runs of test_leakage_limit_edges (L = 1 um, VDS = 1 V, VSB = 0), the body current, which carries the junction's leakage, is 38% of the drain current at the NMOS limit and 50% at the PMOS limit, so the rule errs to the safe side.

A gm/ID has two answers on a curve, because the gm/ID of either device has a maximum in weak inversion. A design lookup keeps the branch above the weak-inversion peak, the first maximum of gm/ID met when walking down from the highest VGS. At tt this peak lies at a median of 27 nA/um for the NMOS (2.2 to 178 nA/um), far above the leakage limit. For example, at L = 4 um, VSB = 0.6 V and VDS = 1.95 V the NMOS carries 0.22 nA/um at VGS = 0.75 V with gm/ID 18.4, and gm/ID rises to 19.6 at 0.975 V before it falls. A corner lookup of 0.22 nA/um returns that point, and in the direct run the body current is 0.7% of its drain current (test_weak_inversion_below_the_peak_is_answered). The PMOS peak lies lower, at a median of 93 pA/um (3.9 to 329 pA/um), and at least 13.9 times above its leakage limit. The PMOS at L = 0.5 um and VDS = 0.15 V is an example, with a peak of 22.2 at 20 pA/um and a leakage limit of 0.15 pA/um. Between grid points the peak is interpolated like any other figure, and a request up to it is answered. A grid point whose own peak lies below the request then sits at its peak.

Along VGS the lookup interpolates log id_w on the cubic whose slopes are the table's gm/ID, and log gds_w, gsub_w and the capacitances on straight lines, as it does gm/ID, gmb/gm, vth and vdsat. Between grid points it weights the neighbouring grid points in three coordinates, 1/L, sqrt(VSB + 0.9 V) and VDS, on a parabola over three points in L and VDS and a cubic over four in VSB. The kit bins its models in L at 0.6, 0.8, 1, 2 and 4 um, and the slope of every figure with L jumps at each edge, so only the lengths of the bin that holds L are used. That is why the tables are swept at 15 lengths, three or more in every bin, while the sizing still chooses among 0.5, 0.6, 0.8, 1, 1.5, 2, 3 and 4 um.

test_lookups_between_grid_points_agree_with_direct_runs draws 72 biases (seed 5) between grid values of L, VDS and VSB, six for each device, key (gm/ID, current density, VGS) and corner (tt, ss), and compares every figure with a direct run at the bias that the lookup returns. The direct run measures the channel's gm, gmb and gds as the drain's slopes less the body's, because the tables hold the model's channel values. The table below gives the worst error of each figure over that test's points, from probe runs of its points and direct decks with each lookup, on tables of the earlier 8 lengths (0.5, 0.6, 0.8, 1, 1.5, 2, 3 and 4 um) and on the 15 lengths of the grid above. The earlier lookup answered only 60 of the points, since it refused every point below the peak.

| figure | earlier lookup, 8 lengths | this lookup, 8 lengths | this lookup, 15 lengths |
|---|---|---|---|
| id_w | +9.8% | +18.2% | +3.0% |
| gm_w | -6.9% | +16.8% | +2.7% |
| gds_w | -14.2% | +24.9% | -3.2% |
| gmb_w | -6.8% | +15.9% | +2.5% |
| cgg_w | +4.7% | +1.5% | +0.5% |
| gm/ID | -9.7% | +8.9% | -3.1% |
| gm/gds | +15.6% | +10.5% | +3.7% |
| fT | -8.2% | +16.0% | -2.5% |
| points outside 2% | 54 of 60 | 40 of 72 | 15 of 72 |

The worst errors on 8 lengths were in weak inversion in the bins from 0.5 to 1 um, where two grid lengths cannot follow the curvature with L (the PMOS at ss, L = 0.553 um, VSB = 1.27 V, 0.46 nA/um is 18% off in current). In a probe run at grid points (the PMOS at L = 2 um and VDS = 2.85 V, the NMOS at L = 0.5 and 2 um and VDS = 3 V) the tables agreed with the same direct runs within 1.3%, so the rest is interpolation. On the 15-length tables that `make tables` builds, the test found 13 of the 72 points outside 2%, the worst 3.7% (gm/gds of the PMOS at tt, L = 3.6 um, VDS = 0.27 V, in the linear region). Each of them stays in the test and is listed by name as a miss:offgrid row of signoff/pending with its figures; the test fails on any other point outside 2% and on a listed point that comes back within it.

A request outside the grid, above the peak, below the leakage limit or beyond the strong-inversion end of the curve is an error that names the axis and its range, for example

    gm/ID = 25 /V is above the weak-inversion peak 18.37 /V of nfet_g5v0d10v5 tt at L = 1 um, VDS = 0.35 V, VSB = 0 V

A missing, empty, truncated or garbled table is an error that names the file.

`reigm lookup DEVICE CORNER --l L --vds V --vsb V --gm-id X` (or `--id-w X`, or `--vgs X`) prints one point from the command line.

## Body effect in cascodes

The output resistance of a cascode is ro1 + ro2 + (gm2 + gmb2) ro1 ro2. We checked this against a two-device .op (test_cascode_resistance_needs_gmb): an NMOS input device at gm/ID 14 and VDS = 0.4 V under an NMOS cascode at VDS = 1.2 V and VSB = 0.4 V, both L = 1 um. The cascode's gmb is 0.32 gm there.

| prediction | output resistance | against ngspice |
|---|---|---|
| ngspice, two devices | 1.011 GOhm | |
| with gmb | 1.012 GOhm | +0.2% |
| without gmb | 0.772 GOhm | -23.7% |

## Charts

`make plots` draws the typical tables at VDS = 1 V and VSB = 0 into doc/figures. The PNG files there were generated by that target and are committed for this page. The dot on each gm/ID curve marks the weak-inversion peak.

![gm/ID against current density, NMOS](figures/nfet_g5v0d10v5_tt_gmid_idw.png)
![gm/ID against current density, PMOS](figures/pfet_g5v0d10v5_tt_gmid_idw.png)
![intrinsic gain against gm/ID, NMOS](figures/nfet_g5v0d10v5_tt_gmgds_gmid.png)
![intrinsic gain against gm/ID, PMOS](figures/pfet_g5v0d10v5_tt_gmgds_gmid.png)
![fT against gm/ID, NMOS](figures/nfet_g5v0d10v5_tt_ft_gmid.png)
![fT against gm/ID, PMOS](figures/pfet_g5v0d10v5_tt_ft_gmid.png)

## Table tests

| test | what it compares |
|---|---|
| test_grid_point_against_direct_op | every kind of table figure at one grid point of each device against a lone device in ngspice, gm, gds and gmb by finite differences and Cgg by .ac |
| test_corner_lookup_between_grid_points, test_design_lookup_between_grid_points | lookups between grid points against a direct run at the bias they return |
| test_lookups_between_grid_points_agree_with_direct_runs, test_every_device_corner_and_key_was_drawn | the 72 random biases above, every figure within 2% (tests/test_offgrid.py) |
| test_slow_corner_at_the_typical_current_density | the corner lookup at ss against a direct run at 85 C |
| test_cascode_resistance_needs_gmb | the cascode output resistance above |
| test_pmos_leakage_point_is_never_returned | the PMOS example above, by gm/ID and by current density |
| test_weak_inversion_below_the_peak_is_answered | the NMOS example above, by VGS and by current density, against its direct run |
| test_leakage_limit_edges | a current just inside and just past the leakage limit, and VGS 1 mV either side, of each device, with the body current of the direct run |
| test_gm_id_request_against_the_interpolated_peak | 0.1% below the interpolated peak answered and checked by a direct run, 0.1% above refused |
| test_pelgrom_against_kit_parameters | the mismatch table above, pooled, within 10% of the hand value |
| test_weak_inversion_peak, test_request_just_past_an_edge_fails, test_gm_id_and_current_just_past_the_branch_fail, test_broken_table_fails_naming_the_file, test_nokit_sweep_fails_clearly | the peak finder, the grid edges and broken inputs |

## The OTA

`reigm size` sizes a fully differential telescopic cascode OTA with an NMOS input pair, PMOS cascoded loads and a split tail. One part of the tail (M5) mirrors IBIAS. The other part (M6) is the CMFB sense device, driven by the switched-capacitor CMFB. Side A carries INP and drives OUTN, side B carries INN and drives OUTP, so OUTP - OUTN = A (INP - INN).

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V, 0 V |
| IBIAS | in | bias current, sunk by the cell |
| INP, INN | in | inputs, at VCMI |
| P1, P2 | in | sample and amplify phases of the CMFB switches |
| VCM | in | output common-mode reference |
| CMFB | inout | CMFB control node, the gate of M6; a bench can drive it |
| VCMI | out | input common mode for the MDAC top plates |
| OUTP, OUTN | out | outputs |

The bias comes from IBIAS alone. The IBIAS diode MB1 has two fingers, so each NMOS mirror finger carries half of IBIAS. The VBP diode MB3 is one PMOS finger fed by enough NMOS fingers (MB2) to run at the load's design current density, and each PMOS load finger then carries that current. Three replica branches set the other bias voltages:

| branch | devices | what it holds |
|---|---|---|
| VCMI | MV1 feeds MV2, a copy of the input device, on the resistor RT | the tail node at 0.3 V, because VCMI follows the input device's VGS |
| VCN | MN1 feeds MN2, a copy of the NMOS cascode, on RN | the cascode node at 0.7 V |
| VCP | MP1 sinks from MP2, a copy of the PMOS cascode, under RP from VDD | 0.35 V across the PMOS load |
| VBREF | M1R to M6R, the OTA scaled down in every branch as a half circuit, whose output drives its own sense device M6R | the gate voltage that the sense device needs at the real tail VDS |

The resistors are res_xhigh_po_0p69 segments of at most 40 um. Each replica diode is whole fingers and so runs slightly off the density of the device it copies, and its resistor also absorbs that VGS difference at the sizing corner.

The CMFB is the classic switched-capacitor circuit. Cc (CCA, CCB) ties each output to CMFB. Cr (CRA, CRB) sits between VCM and VBREF in P1 and beside Cc in P2, through transmission gates on the output side and NMOS switches on the CMFB side. The switches are one finger of the kit's least width, 0.42 um (the design choice switch_width), because the charge they leave on Cr reaches the output common mode one to one. The cell makes P1B and P2B with two inverters of its own. A 250 fF MIM capacitor (CV, the choice vcmi_cap) holds VCMI, which feeds the replica and takes the kick of the stage's summing-node reset.

Every transistor but the CMFB switches, which reigm does not look up, is drawn as fingers of the 2 um table width, each finger its own instance. The kit bins its models by the whole W of an instance, so a single 20 um device would use another bin than the tables. In a probe run, a 10-finger device drawn as W = 20, nf = 10 carried 16% more current at the same VGS than ten 2 um fingers. The predictions also give the output common mode of the continuous-time bench, from the replica's VBREF and the gate voltage that the sense device needs.

## OTA sizing

The requirement file gives the load, the feedback network, the settling target, the output swing, the supply range, the current budget, the DC gain row and the CMFB capacitors, and names the corner that sizes gm1 (ss for the stage). A [choices] table may move the design choices, such as the tail VDS or the sense device's gm/ID. reigm then works in this order.

1. The feedback factor is Cf / (Cs + Cf + Cin), with Cin from the input device's gate capacitance, and CL,eff is CL + Cf (1 - beta) + Cc + Cr + the drain capacitance of both cascodes.
2. The slew allowance is the part of the output step beyond the linear range 2 / (gm/ID beta), at a slew rate of the tail current over CL,eff. The rest of the settling time gives the time constant, with the step settling to the error in ln(step / error) time constants.
3. For each input length and gm/ID on the monotonic branch at the sizing corner, gm1 = CL,eff / (beta tau) and the current follows. A candidate is kept only if the cascode node's pole, (gm2 + gmb2) / Cx, lies three times above the loop crossover. The one with the least total current wins.
4. The half current is rounded up to an even number of PMOS load fingers, and the other matched pairs take even finger counts too, so that one ABBA row is common centroid. The fixed tail takes whole NMOS mirror fingers of the same total, and the sense device takes the rest at gm/ID 8, or higher where its vdsat would crowd the tail.
5. The cascode and load lengths are the ones, in the order of the current they round to and then of total length, that meet the gain row plus 1 dB at every corner.
6. The VBREF half circuit is the OTA scaled down by the largest ratio (12, 8, 6, 4, 3, 2 or 1) that divides the finger counts and meets the output common-mode sigma budget of [cmfb] ocm_sigma (10 mV unless given).
7. At every corner the prediction follows the mirrors from IBIAS with lookups at each device's own VDS and VSB, so channel-length modulation in the mirrors is included. The currents then give every device's current density, and corner lookups give its small-signal values.

The predictions are

    Rn = ro1 + ro2 + (gm2 + gmb2) ro1 ro2
    Rp = ro4 + ro3 + (gm3 + gmb3) ro3 ro4
    Rout = 1 / (1/Rn + 1/Rp + gsub2 + gsub3)
    A0 = gm1 Rout,  GBW = gm1 / (2 pi CL,eff)
    phase margin = 180 - atan(wc / p1) - atan(wc / p2),  |beta A(j wc)| = 1

gsub is the impact ionisation slope of the tables. It matters for short PMOS cascodes at high VSD. On the first version of the case set, which left it out, one case's gain came out 19% above ngspice.

A request that no OTA of this kind meets stops with an error that names the requirement (settling time, current budget, DC gain or output swing), and nothing is written. The cases in tests/cases/ota/infeasible each expect one of these errors.

`reigm verify PARAMS SCHEMATIC --corner tt ss ff` netlists the written schematic with xschem and runs ngspice .op and .ac at each corner. The bench closes the common-mode loop with its continuous-time equivalent, a B source that sets CMFB to VBREF plus the output common-mode error, and holds P2 high and P1 low, as in the amplify phase. Each output carries CL and the feedback network (Cf in series with Cs + Cin) without its connection to the input. DC gain is |A| at 1 Hz, GBW is |A| f at 100 times the -3 dB frequency, and the phase margin is 180 degrees plus the phase of A where beta |A| crosses 1.

## Worked example: the stage's OTA

sizing/ota.toml asks for CL = 0.5 pF, Cs = 875 fF and Cf = 125 fF per side, settling of a 1.15 V step to 4 mV within 400 ns at ss and 85 C, 71 dB of gain at every corner and at most 18 uA for core and bias, with 1 uA of IBIAS. `make sizing` writes sizing/ota.json and xschem/ota.sch, which are committed. The figures below are from that run and from `reigm verify sizing/ota.json xschem/ota.sch --corner tt ss ff`.

At ss the first estimate of the feedback factor is 0.121, CL,eff is 727 fF and the slew allowance 5.8 ns, which leaves a time constant of 70.6 ns. The search picks L = 0.6 um and gm/ID 15.5 for the input pair, at 5.47 uA per side. The half current then rounds up to 12 load fingers of 0.5 uA (6 uA), and the matched pairs to even finger counts. With the 12-finger input pair Cin is 39 fF and beta 0.120.

| device | fingers of 2 um | L (um) | role |
|---|---|---|---|
| M1A, M1B | 12 | 0.6 | input pair |
| M2A, M2B | 8 | 1.0 | NMOS cascode |
| M3A, M3B | 8 | 0.8 | PMOS cascode |
| M4A, M4B | 12 | 1.5 | PMOS load |
| M5 | 12 | 4 | fixed tail |
| M6 | 8 | 4 | CMFB sense |
| M1R to M6R | 6, 4, 4, 6, 3, 2 | as the OTA | VBREF half circuit at a quarter of the OTA |
| MB1, MB2, MB3 | 2, 1, 1 | 4, 4, 1.5 | IBIAS diode, VBP feed, VBP diode |

RT, RN and RP are 626 kOhm, 1.45 MOhm and 762 kOhm. Cc and Cr are 4.85 um squares (50 fF). The replica ratio comes from the output common-mode mismatch budget (doc/ota.md).

| corner | gm1 predicted / simulated (uS) | DC gain (dB) | GBW (MHz) | phase margin (deg) | current (uA) |
|---|---|---|---|---|---|
| tt | 106.7 / 106.9 | 74.5 / 74.2 | 23.3 / 22.3 | 89.7 / 89.5 | 16.4 / 16.4 |
| ss | 89.9 / 90.0 | 72.6 / 72.3 | 19.6 / 18.7 | 89.7 / 89.6 | 16.4 / 16.4 |
| ff | 135.0 / 135.5 | 76.6 / 76.4 | 29.5 / 28.4 | 89.7 / 89.5 | 16.3 / 16.3 |

The simulated current is the VDD current less the 1 uA of IBIAS. The tail node sits at 0.328 to 0.339 V and the cascode node at 0.73 to 0.76 V over the corners, within 1 mV of the predictions, and the output common mode of this bench is 1.650 V against 1.650 V predicted. The non-dominant pole is at 337 MHz at ss against a crossover of 2.4 MHz, so the phase margin is close to 90 degrees everywhere.

## Agreement

test_agreement_within_tolerance sizes every case of tests/cases/ota and the stage's OTA, writes each, and runs `reigm verify` on it at tt, and on the stage's OTA also at ss and ff. Every figure must agree within 15%. A case that misses would stay in and be listed as a miss:ota-agreement:CASE:CORNER:FIGURE row of signoff/pending, and none is listed now.

| case | CL (pF) | beta | settling (ns) | budget (uA) |
|---|---|---|---|---|
| ota (the stage) | 0.5 | 0.12 | 400 | 18 |
| fast_high_gain | 0.2 | 0.5 | 100 | 60 |
| fifth_feedback | 0.5 | 0.2 | 200 | 30 |
| large_load_quick | 1.5 | 0.4 | 300 | 60 |
| low_power_slow | 0.3 | 0.3 | 1000 | 5 |
| picofarad_half_feedback | 1.0 | 0.48 | 800 | 10 |
| small_load_fast | 0.2 | 0.25 | 100 | 60 |
| stage_high_gain | 0.5 | 0.12 | 600 | 20 |
| tenth_feedback | 1.0 | 0.1 | 500 | 40 |
| wide_load_half_feedback | 2.0 | 0.5 | 1000 | 40 |

Over the 12 comparisons (ten cases at tt, the stage's OTA also at ss and ff) the errors were as follows, from a run of the whole test suite on two cores (`taskset -c 0,1 python3 -m pytest -rP`) on the 15-length tables of `make tables`.

| figure | median error | worst error |
|---|---|---|
| gm1 | -0.1% | -0.3% (the stage's OTA at ff) |
| DC gain | 3.0% | +6.9% (fast_high_gain) |
| GBW | 4.0% | +9.4% (fast_high_gain) |
| phase margin | 0.1% | +0.4% (fifth_feedback) |

GBW always comes out high, because CL,eff leaves out the junctions of the CMFB switches and the bottom-plate parasitics of Cc and Cr. That matters most for the smallest load (fast_high_gain, 0.2 pF). Note also that every design but fast_high_gain has a phase margin near 90 degrees, so the phase margin comparison tests the second pole weakly.

The planted fault tests/faults/lut_wrong_axis.patch makes the lookup read its output conductance, body effect and capacitance columns through a wrongly ordered (VSB, VDS) index. The [[fault]] entry lut_wrong_axis runs the agreement test on the patched copy and expects its tolerance report. On a patched copy of the code with the interpolation of the Lookups section, on 8-length tables, large_load_quick missed its DC gain by -30.0% and wide_load_half_feedback by -40.0%. The sign-off run of .ci/run catches it.

## OTA tests

| test | what it checks |
|---|---|
| test_agreement_within_tolerance, test_every_case_and_figure_was_compared, test_listed_misses_still_miss | the agreement above |
| test_infeasible_request_names_its_requirement | each infeasible case stops with its requirement's name and writes nothing |
| test_broken_requirement_fails, test_missing_requirement_file_fails | missing, garbled, negative, unknown and out-of-range entries |
| test_xschem_netlist_matches_own_netlist | xschem's netlist of the written schematic against reigm's own, device by device |
| test_committed_stage_outputs_are_current | sizing/ota.json and xschem/ota.sch against a fresh `reigm size` |
| test_figures_of_a_one_pole_response | the DC gain, GBW and phase margin measurement on a two-pole response worked out by hand |


## The comparator

All four comparators of the stage are one cell: a switched-capacitor input, a resistively loaded preamplifier with input offset storage, a StrongARM latch and an SR latch that holds the decision.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V, 0 V |
| VBN | in | gate of the stage's IBIAS diode (two fingers of L = 4 um at 1 uA); the preamplifier tail mirrors it |
| INP, INN | in | signal input, sampled in P1 |
| TH, TL | in | the two taps; A's cell ties both to T4 |
| SEL | in | tap select (comparator A's output): high puts the P plate on TH and the N plate on TL, low the other way |
| P1 | in | sample: the bottom plates follow INP and INN |
| P1E | in | offset storage: each top plate is tied to its own side's preamplifier output; falls before P1 |
| SW | in | plates to the taps selected by SEL |
| STROBE | in | latch strobe (LA or LBCD); low resets the latch |
| OUT, OUTB | out | decision, high when INP - INN is above TH - TL, held until the next strobe |

Each side has one cap_mim_m3_1 input capacitor (CIN). Its bottom plate follows its input through a transmission gate in P1 and then goes to a tap through one of two transmission gates, which a pair of NAND gates opens from SW and SEL. Its top plate drives one gate of the NMOS input pair M1A and M1B, whose loads are res_xhigh_po_0p69 segments and whose tail M5 mirrors VBN. In P1E a PMOS switch (SR) ties each top plate to the drain of its own input device, so both devices run diode connected and the capacitors store the pair's offset and the load mismatch. When P1E opens, only 1/(1 + A) of that offset remains. The plates then move by the tap minus the input, so the gates carry (TH - TL) - (INP - INN) times the divider CIN / (CIN + Cgate) around the stored level, and one pair works near its balance point at every threshold.

The StrongARM latch (ML1 input pair on the preamplifier outputs, ML2 and ML3 cross-coupled, ML5 tail on STROBE) is reset by four PMOS precharge devices and the reset switch MEQ across its two sides while STROBE is low. It draws no static current. Each latch output drives one inverter, so both sides see the same load, and the inverters set or reset a NOR latch (OUT, OUTB). The cell makes P1B, P1EB and SELB with inverters of its own.

We first reset the top plates to a fixed level, as the plan had it. With that input network the preamplifier's own offset reaches the input undivided, and reigm's best design within 1.93 uA per comparator came to 8.6 mV at ss even with 80 fF input capacitors, with the latch model of that run, which counted each latch pair one to one. A 40 fF version simulated at 10.7 mV over 30 samples (design study runs, not kept as tests). Offset storage divides the pair's share by 1 + A, and the stage's comparator needs only 4 um2 per input device.

## Comparator sizing

The requirement file gives the offset budget (random sigma and systematic offset), the plate-to-strobe delay, the decision time allowed from strobe to OUT with a given input, the conversion rate, the smallest and largest input capacitor, the input common mode, the supply range, the current budget with the number of comparators that share it, and the IBIAS diode that VBN comes from. reigm then works in this order.

1. The input capacitors are tried from the smallest of the range up, in 10 fF steps, and the largest is always tried. A capacitor whose sqrt(2 kT/C) at 85 C is above a tenth of the random offset budget is skipped, and a range with none left is refused. With 4 mV of sigma, for example, 40 to 60 fF are skipped and the search starts at 70 fF.
2. For each remaining input capacitor, each tail of whole mirror units (0.5 uA), each input-pair length and even finger count (one ABBA row) and each load length, reigm predicts the offset sigma at every corner. A candidate must meet 0.85 of the budget at the worst corner and keep a preamplifier gain of 3 or more. The latch is fixed at two fingers for each pair, L = 0.5 um for the cross-coupled pairs and two fingers of L = 2 um for its tail, the latch whose offset weights we have probed (below). The input pair's length is the design choice latch_input_length, 0.5 um unless the requirement file sets it.
3. The candidates with the least input capacitor and then the least tail current are tried in the order of their area (gate area of the matched pairs and the load resistors). The first whose decision time and current (tail plus latch and logic charge at the conversion rate) fit at every corner is taken.

At each corner the prediction follows the tail mirror from the IBIAS diode and solves the pair's operating point with each gate on its own output, out = VDD - R I/2, as the offset storage leaves it. Then

    A = gm1 (R || ro1)
    tau = (R || ro1) Cout,  Cout = Cdd1 + Cload + Cgg,ML1(off) + Cdd,SR(off)
    k = CIN / (CIN + Cgate),  Cgate = Cgg1 + A Cgd1 + Cdd,SR(off)
    g = settled fraction at the plate-to-strobe delay (tau behind the tap switch's time constant)
    sigma = sqrt( (sigma_pair^2 + sigma_load^2) / (1 + A)^2 + sigma_inj^2 + sigma_latch^2 / A^2 ) / (g k)

Cload is each resistor node's parasitic weighted by the square of its fraction of the resistance from VDD, about a third of the total as for a distributed line. The latch input is off in reset, because its source floats up, so its gate capacitance is read at VGS = 0. sigma_pair is the Pelgrom coefficient of the tables over sqrt(W L), and sigma_load the resistors' mismatch (4.64% um in the kit) over the pair's gm/ID. sigma_inj is half the storage switch's channel capacitance times its threshold sigma, over the top-plate capacitance. The capacitor mismatch of the kit (0.47% um) moves the trip point only with the difference between the input's and the taps' common mode, which is zero in the stage, so it does not enter.

The latch offset is the input pair's threshold difference plus 0.04 times the cross-coupled NMOS pair's and 0.73 times the PMOS pair's. These weights are not from the tables. We probed an earlier sizing of the stage's comparator with the same latch (M1 of two fingers, 40 fF) at tt, moving delvto of both fingers of one device by plus and minus 5 mV and bisecting the trip point in 14 steps. The trip point moved by 0.320, 0.013 and 0.234 mV per mV for ML1A, ML2A and ML3A. The same probe of the present sizing gave 0.571, 0.191 and -0.133, with plus and minus steps far from equal (ML2A moved by +1.88 and -0.03 mV), and a probe of a latch with four fingers gave 0.541, 0.171 and 0.011. So the weights are a rough model of a regeneration that depends on the whole latch, and the 30-sample Monte Carlo is what we hold the offset prediction to. The offset study of the extracted stage comparator (doc/comparator.md, Layout) points the same way: there, four times the PMOS pair's area left case A's sigma where it was (10.35 and 10.70 mV over the same 30 draws), while twice the input pair's area cut it to 8.36 mV. The weight of 0.73 overstates the PMOS pair of that latch, and reigm credits a longer latch input too little. The latch term is the largest one in every case, so a latch sized by the regeneration time constant, as the plan has it, waits for a latch offset model that holds across sizes.

The decision time is the integration of the latch (the tail node falls from where the reset left it, then the input pair's drains drop by one NMOS threshold and the outputs by one PMOS threshold, with the tail current at half its final value on average), then the regeneration, then an inverter and both NORs of the SR latch, because a rising OUT waits for OUTB to fall.

The regeneration is worked out at the balanced state of the strobed latch, where both outputs sit at one level Vbal and each side carries half the tail current through ML3, ML2 and ML1 in series. The input devices are in triode there, and their channel conductance degenerates the cross-coupled NMOS, so tau_reg is the inverse of the larger eigenvalue of the half circuit with two nodes (the output and the NMOS source). The output capacitance Cx counts the gate-drain capacitance of both cross-coupled pairs twice more, because it sits between the two outputs. The imbalance dV0 that the input leaves at the end of the integration then grows until the leading output reaches VDD/2, which takes tau_reg ln(2 (Vbal - VDD/2) / dV0), and at least one time constant when Vbal is at or below VDD/2.

The latch charge per decision counts the latch nodes, the tail node and the preamplifier outputs' recovery from the latch's kick. The phase logic adds four gate loads a conversion.

The [choices] output_wiring and gate_wiring add a layout's wiring capacitance to each preamplifier output and gate. The stage's file leaves them at zero. With the 13.6 and 10.2 fF of the present comparator layout no design meets the stage's budget (doc/comparator.md).

A request that no comparator meets stops with an error, and nothing is written. A range without a quiet enough capacitor, and a budget below one mirror unit, are refused before the search with their figures. Otherwise the error names every requirement (offset sigma, preamplifier gain, decision time, current budget) that the closest candidate misses, each with its figure at its worst corner and its limit. The closest candidate is the one whose largest ratio of a figure to its limit is least, the earlier in the search on a tie. Decision time and current are predicted only for the candidates that meet the offset budget and gain, so when none does, the closest is chosen on those two alone and then predicted at every corner. For example, 4 mV of sigma with comparator A's 6.7 ns from plates to strobe and four comparators in 7.2 uA is refused with

    offset sigma and current budget: the closest comparator (80 fF, tail of 3 mirror units,
    input devices of 2 fingers at L = 1 um, loads of 631 kOhm) has offset sigma 3.94 mV at ss
    (3.40 mV allowed, 0.85 of 4.00 mV) and current 2.01 uA at ff (1.80 uA allowed per comparator)

The cases in tests/cases/comparator/infeasible each expect one requirement among those named, and those in tests/cases/comparator/search hold the capacitor steps and the refusal above.

`reigm verify PARAMS SCHEMATIC --corner tt ss ff --samples 30` netlists the written schematic with xschem and runs three kinds of ngspice decks on the kit's models. The bench feeds VBN from a two-finger IBIAS diode and puts both taps on the input common mode, as for comparator A.

| figure | run | how it is read |
|---|---|---|
| preamplifier gain, time constant, divider | .op and .ac with P1 high and P1E low, each top plate held at its own output by 10 GOhm | gain and divider at 1 MHz, time constant from the -3 dB point of the gain |
| tail current | same .op | drain current of M5 |
| decision time, charge | the trip point by bisection, each step deciding in the second of two conversions of 200 ns after a first 60 mV below it; then a transient of two conversions, 60 mV below the trip point and then 1 mV above it | strobe to OUT at VDD/2 in the second, and the supply charge of the second less the tail current |
| offset sigma, mean | 30 runs at each corner's mismatch section (tt_mm, ss_mm, ff_mm), seeds 1 to 30, one ngspice process each | trip point by 10 bisection steps from plus and minus 60 mV, one conversion a step, read at twice the decision time allowed after the strobe |
| systematic offset | one run at tt | the same bisection without mismatch |

The linear figures must agree within 15%. The decision time and charge come from a large-signal model and the offset sigma from 30 samples (whose sigma scatters by about 13%), so they are held to 30%. The trip point without mismatch must lie within the systematic budget. A bisection that ends at the edge of its range fails. The verify decks use a library of the kit's sections written at run time outside the repository, which includes the kit's files by path but cuts models_fet.spice to the two g5v0d10v5 devices. It loads in 0.06 s instead of 6 s, and a test checks it against the combined library (currents, resistor, capacitor and a tt_mm draw).

## Worked example: the stage's comparator

sizing/comparator.toml asks for 7 mV of random sigma and 5 mV of systematic offset, a plate-to-strobe delay of 6.7 ns (A's delay at the fast corner), 5 ns from strobe to OUT with 1 mV, input capacitors of 80 fF, and four comparators in 7.7 uA, with VBN from the two-finger IBIAS diode at 1 uA. `make sizing` writes sizing/comparator.json and xschem/comparator.sch, which are committed.

The file sets two choices from the offset study of the extracted cell (doc/comparator.md, Layout): the smallest input capacitor tried is 80 fF, also the largest, and the latch input pair is 2 um long. The search takes the first tail, two mirror units (1.01 uA), and loads of four 32.5 um segments. With 50 fF and a latch input of 0.5 um reigm meets its budget too, but the extracted cell of that sizing missed cmp_offset_3sigma.

| device | fingers of 2 um | L (um) | role |
|---|---|---|---|
| M1A, M1B | 2 | 1.0 | preamplifier input pair |
| M5 | 2 | 4 | preamplifier tail |
| RLA, RLB | 4 segments of 32.5 um | | loads, 410 kOhm |
| ML1A, ML1B | 2 | 2.0 | latch input pair |
| ML2A, ML2B | 2 | 0.5 | latch cross-coupled NMOS |
| ML3A, ML3B | 2 | 0.5 | latch cross-coupled PMOS |
| ML5 | 2 | 2 | latch tail |
| CINP, CINN | 6.17 um square | | 80 fF |
| switches, precharge, logic | 1 | 0.5 | |

At tt the preamplifier outputs and gates sit at 3.09 V and the tail node at 1.80 V. The gain is 4.24, the time constant 5.79 ns and the divider 0.829, so 68.3% of the step has settled at the strobe. The predicted offset sigma at tt is 4.68 mV: 4.21 mV from the latch, 1.98 mV from the pair, 0.52 mV from the storage switch's charge and 0.11 mV from the loads. At ss it is 5.60 mV and at ff 3.70 mV. The current is 1.54 uA per comparator (1.01 uA of tail, 0.53 uA of latch and logic charge), 6.2 uA for four.

By hand, with the kit's own mismatch parameters (sw_mm_vth0 of 8.2 mV um for each nfet_g5v0d10v5 and 12 mV um for each pfet_g5v0d10v5, so 11.6 and 17.0 mV um for a pair) and reigm's gain, settled fraction and divider at tt:

| term | by hand | reigm |
|---|---|---|
| pair, 11.6 / sqrt(4) / (1 + 4.24) / 0.683 / 0.829 | 1.96 mV | 1.98 mV (table coefficient 11.75 mV um at L = 1 um) |
| latch, sqrt((11.6 / sqrt(8))^2 + (0.04 x 8.2)^2 + (0.73 x 12.0)^2) / 4.24 / 0.683 / 0.829 | 4.03 mV | 4.21 mV (table coefficients at L = 2 um for the input pair and 0.5 um for the others) |
| loads, 1.414 x 4.64% / sqrt(0.69 x 130) / 20.7 / 5.24 / 0.683 / 0.829 | 0.11 mV | 0.11 mV |
| total, with reigm's 0.52 mV of charge injection | 4.51 mV | 4.68 mV |

The 30-sample Monte Carlo of the same design in the test suite's agreement run (the same decks and seeds as `reigm verify sizing/comparator.json xschem/comparator.sch --corner tt --samples 30`) gave a sigma of 4.92 mV against 4.68 mV predicted. Without mismatch the trip point is +0.06 mV. These runs read the kit's ngspice start-up file, as signoff's do, so seed N draws what signoff's sample N draws for the same netlist. reigm simulates xschem's simulation netlist, whose devices carry their junction areas, while signoff's schematic runs use the netlist written for LVS, which has none. On that netlist reigm's bisection gave signoff's own 5.43 mV, every sample equal to signoff sim's (doc/comparator.md, Results), so the 10% between the two is the junction capacitance. The earlier figure of 3.71 mV came from runs without the start-up file, whose draws were other samples.

The predicted decision time is 1.64 ns at tt, 2.38 ns at ss and 1.18 ns at ff, within the 5 ns. An earlier latch model came out short in every agreement case, by 16.7% in the median and 28.7% at worst (this design at tt and ss). We found where by comparing its phases with the node waveforms of ngspice's decision run of this design at tt, which we reran with the decision deck of comparator_verify and a 2 ps step through reigm.spice.run (a design study run, not kept as a test). The phases end where the model's do.

| phase, ends when | ngspice (ns) | earlier model (ns) | present model (ns) |
|---|---|---|---|
| integration, outputs at VDD minus the PMOS threshold (2.42 V) | 0.69 | 0.76 | 0.76 |
| regeneration, leading output at VDD/2 | 0.61 | 0.23 | 0.38 |
| logic, OUT at VDD/2 | 0.57 | 0.33 | 0.50 |
| strobe to OUT | 1.88 | 1.32 | 1.64 |

The earlier model took the gm of both cross-coupled pairs at VGS = VDS = VDD/2, 0.75 mS, for a regeneration time constant of 36 ps. In ngspice the difference between the outputs grows by 2.0 to 2.4 times per 100 ps once both pairs conduct, a time constant of 115 to 145 ps, because the tail limits the current and the input devices, in triode at L = 2 um, degenerate the NMOS pair. The present model puts the balance at 1.76 V with 72 uA a side and finds 88 ps. The logic path to a rising OUT has three gates (I5, G4 and G3 took 0.33, 0.05 and 0.19 ns), where the earlier model counted two. The strobe edge kicks the outputs to 3.67 V and the drains to 3.97 V through the precharge devices before they fall. The integration leaves that out and still comes out 10% long, and the schematic has no wiring. So the optimism was in the model, and the run's decision time of 1.85 ns (1.88 ns above, with the finer step) is now predicted 11.5% short. For relaxed_offset, whose latch input is 0.5 um long, ngspice gave 0.32, 0.25 and 0.46 ns for the three phases, and the present model gives 0.33, 0.20 and 0.50 ns. Over the eight decision-time comparisons of the agreement cases (one comparator_verify.simulate run per case and corner, with designs that both models choose alike), the median error went from -16.7% to -3.1% and the worst from -28.7% to -13.8% (low_supply_fast_decision).

## Comparator agreement

test_agreement_within_tolerance of tests/test_comparator.py sizes every case of tests/cases/comparator and the stage's comparator, writes each, runs the linear and transient figures at tt (the stage's comparator also at ss and ff) and the 30-sample Monte Carlo at tt, and compares them as above. A figure that misses stays in and is listed as a miss:comparator-agreement:CASE:CORNER:FIGURE row of signoff/pending. The test suite starts this run and the OTA's in background threads before its first test, and every ngspice run of the process waits for one of as many slots as the process has cores, so the two cores of CI stay busy while the other tests run.

| case | offset sigma (mV) | plate to strobe (ns) | decision (ns) | comparators in 7.7 uA | other |
|---|---|---|---|---|---|
| comparator (the stage) | 7 | 6.7 | 5 | 4 | |
| relaxed_offset | 10 | 16.7 | 5 | 4 | |
| tight_offset | 5 | 16.7 | 5 | 4 | |
| short_delay | 7 | 5 | 5 | 3 | |
| two_comparators | 5 | 4 | 5 | 2 | |
| low_supply_fast_decision | 7 | 6.7 | 2 | 4 | supply 2.8 to 3.3 V |

Over the 8 comparisons of the linear and transient figures (six cases at tt, the stage's comparator also at ss and ff) and the 6 Monte Carlo runs, the errors were as follows, from a run of the whole test suite on two cores (`taskset -c 0,1 python3 -m pytest -rP`) on the 15-length tables of `make tables`.

| figure | allowed | comparisons | median error | worst error |
|---|---|---|---|---|
| preamplifier gain | 15% | 8 | +0.2% | +0.4% (relaxed_offset) |
| preamplifier time constant | 15% | 8 | -3.2% | -25.6% (comparator at ff) |
| input divider | 15% | 8 | 0.0% | -0.1% (relaxed_offset) |
| tail current | 15% | 8 | 0.0% | under 0.1% |
| decision time | 30% | 8 | -3.3% | -13.8% (low_supply_fast_decision) |
| charge per conversion | 30% | 8 | -3.5% | -8.6% (comparator at tt) |
| offset sigma | 30% | 6 | +22.0% | +59.1% (tight_offset) |

| case | preamplifier gain at tt | offset sigma predicted (mV) | 30 samples (mV) | error |
|---|---|---|---|---|
| comparator (the stage) | 4.24 | 4.68 | 4.92 | -4.9% |
| relaxed_offset | 4.15 | 5.93 | 5.17 | +14.8% |
| short_delay | 6.11 | 4.94 | 3.47 | +42.4% |
| low_supply_fast_decision | 6.36 | 4.98 | 4.58 | +8.5% |
| tight_offset | 7.97 | 3.45 | 2.17 | +59.1% |
| two_comparators | 8.39 | 3.64 | 2.81 | +29.2% |

short_delay and tight_offset miss the 30% on their offset sigma and are listed as miss:comparator-agreement:short_delay:tt:offset_sigma and miss:comparator-agreement:tight_offset:tt:offset_sigma. Before our runs read the kit's start-up file, the same seeds drew other samples, and two_comparators missed (+44.3%) while short_delay and tight_offset agreed (+10.7% and +27.8%), so a 30-sample sigma moves by 20 to 30% between draws and the listed cases follow the draws as much as the model. What holds across both draws is that every offset prediction but the stage's is high, and that the error grows with the preamplifier gain. The latch term is the largest in each of them, and its weights come from the probe described above, so we read this as the latch offset depending on the preamplifier's output level. The stage's comparator, with its latch input at L = 2 um, now comes out 4.9% low. The prediction errs on the safe side for sizing in every other case. Every trip point without mismatch lay within 0.5 mV of zero.

The stage's comparator misses the 15% on its preamplifier time constant at ff (5.66 ns predicted, 7.61 ns from the .ac run) and is listed as miss:comparator-agreement:comparator:ff:preamp_tau. In the .op the latch input sits at VGS = 0.90 V at tt and 1.08 V at ff, near its threshold, while reigm reads its gate capacitance at VGS = 0; at L = 2 um that gate is a larger part of the output's load, and the gap is -11.1% at tt and -5.4% at ss.

The decision time now agrees within 13.8% in every case (Worked example above). The decision run finds the trip point in the second of two conversions, after a first one 60 mV below, as its own transient runs: on the stage's extracted cell a trip point found from the operating point lay 1.2 mV below the one that the second conversion sees, so that 1 mV above it did not flip the latch.

The bisection's transients keep a step limit of 0.2 ns. We reran seed 3 of the stage's comparator with other limits: 0.1 and 0.05 ns gave the same trip point (-0.64 mV), while 0.3, 0.4 and 0.5 ns gave -3.2, -5.8 and +8.5 mV, so a coarser step is not a shortcut. Ending each step at twice the decision time allowed after the strobe (30 ns for the stage, against the 40 ns period) left the trip points of 10 seeds of the stage's comparator and of short_delay unchanged and took a quarter off each sample's time (design study runs, not kept as tests).

## Comparator tests

| test | what it checks |
|---|---|
| test_agreement_within_tolerance, test_every_case_and_figure_was_compared, test_listed_misses_still_miss | the agreement above |
| test_committed_stage_outputs_are_current | sizing/comparator.json and xschem/comparator.sch against a fresh `reigm size` |
| tests/test_comparator_units.py | broken and missing requirement files, the infeasible cases (each names its requirement and writes nothing), the capacitor steps past noisy capacitors and the largest of a range, a range without a quiet capacitor, a refusal naming two misses with their figures, the closest candidate and the worst corner of each miss in both orders, the kT/C, offset, gain, decision-time and current limits just past their edges, worst-corner and tolerance picks in both orders, hand calculations of the capacitor, pair offset term, preamplifier gain and load resistor, the fast library against the combined one, the bisection's edge and missing result, and one instance per finger |
