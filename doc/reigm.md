# reigm

reigm sizes the stage's analog blocks from device tables, in the gm/ID style of Jespers and Murmann. We sweep each thick-oxide device once per process corner, store its small-signal behaviour per um of width, and size a block by picking gm/ID and length for each device and reading the widths off the current density. This page covers the tables and the lookups. The OTA and comparator sizing build on them.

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
| L | 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4 um |
| VGS | 0 to 3.3 V in 25 mV steps |
| VDS | 0.05 to 3.3 V in 50 mV steps |
| VSB | 0, 0.3, 0.6, 1.0, 1.5 V |

All 40 combinations of L and VSB sit in one deck as parallel devices under a nested DC sweep of VGS and VDS, so one table is a single ngspice run. The PMOS is swept with negative voltages and stored as magnitudes (VSG, VSD, VBS).

The device is one finger of 2 um, the width that the layout generators use, with 0.29 um of diffusion on each side (AD = AS = 0.58 um2, PD = PS = 4.58 um), which is what the kit's Magic generator draws for a g5v0d10v5 finger. The width matters because the kit bins its models by finger width (1 to 3 um is one bin) and scales the corner threshold shift with W. A device drawn with another finger width will not match the tables.

| column | meaning | unit |
|---|---|---|
| id_w | drain terminal current per um, junction leakage included | A/um |
| gm_id | gm / ID | 1/V |
| gm_gds | intrinsic gain | |
| ft | gm / (2 pi Cgg) | Hz |
| gm_w, gmb_w, gds_w | small-signal conductances per um | S/um |
| cgg_w | gate capacitance to all other nodes, overlaps included | F/um |
| cgs_w, cgd_w | gate to source and gate to drain, overlaps included | F/um |
| cdd_w | drain capacitance, junction and overlap included | F/um |
| vth, vdsat | the model's threshold and saturation voltage | V |

Note that ngspice's BSIM4 cgg leaves the overlap capacitances out, so the sweep adds cgso and cgdo to it. test_grid_point_against_direct_op compares the total with the gate current of an .ac run.

We measure id_w with an ammeter in each drain rather than reading the model's channel current. The two differ only at very low current, where the drain junction leaks about 0.5 pA/um. In our first sweep, which read the channel current, the long NMOS at VSB = 1.5 V showed a gm/ID of 39.4 at 1e-25 A/um, above 1/UT, which no real device does.

One sweep takes about 15 s, and all six tables with both mismatch runs take 58 s on two jobs (`make tables` on this machine).

## Mismatch

The same command runs 50 diode-connected pairs per length of each device at tt with the kit's mismatch models (library section tt_mm, seed 1), each pair at 1 uA. The Pelgrom coefficient is the sigma of the VGS difference times sqrt(W L), and it goes to DEVICE_mismatch.csv beside the tables, per length and pooled over the lengths in the sidecar.

The kit only varies the threshold, by sw_mm_vth0 / sqrt(W L) per device, so the pair coefficient should be sqrt(2) times that value.

| device | sw_mm_vth0 | hand value for a pair | measured, pooled | spread over lengths |
|---|---|---|---|---|
| nfet_g5v0d10v5 | 8.2 mV um | 11.6 mV um | 11.7 mV um | 10.8 to 12.9 mV um |
| pfet_g5v0d10v5 | 12 mV um | 17.0 mV um | 18.2 mV um | 14.6 to 22.0 mV um |

The measured values are from `make tables`. With 50 pairs one length's sigma scatters by about 10%, so the spread over lengths is sampling and not a trend.

## Lookups

A design lookup asks for the operating point at a gm/ID, for a given L, VDS and VSB. A corner lookup asks for it at a current density (id_w), because in a finished circuit the bias holds the current and not gm/ID. We size every block at one corner with design lookups and evaluate the other corners with corner lookups at the same current density.

The example below shows why. An NMOS input device sized at gm/ID 16 (L = 1 um, VDS = 0.3 V, VSB = 0) runs at 0.374 uA/um at tt. At ss and 85 C the same current density gives gm/ID 13.5, and a gm/ID of 16 does not exist there at all, since the weak-inversion peak at that bias is 15.4 (test_slow_corner_at_the_typical_current_density).

For each grid point of L, VDS and VSB the lookup works on one curve of the table along VGS, and only on its branch above the weak-inversion peak. The peak is the first maximum of gm/ID met when walking down from the highest VGS. Below it, the curve falls towards the leakage floor and, for some biases, rises again. The PMOS at L = 0.5 um and VDS = 0.15 V is an example, with a peak of 22.2 at 20 pA/um and a second maximum of 24.2 at 2 pA/um, all leakage. A request of gm/ID 23 would be answered there by a naive inversion, with a current density of 0.7 pA/um. reigm refuses it, because it lies above the peak.

Between grid points the lookup interpolates along VGS first (log scale for id_w and gds_w, linear for the rest) and then across the neighbouring L, VSB and VDS grid points. Across L it interpolates in 1/L and across VSB in sqrt(VSB + 0.9 V), the forms that the threshold and the output conductance roughly follow. In a probe run while we wrote the lookup (not kept as a test), plain L and VSB put the current of a corner lookup at L = 1.25 um and VSB = 0.45 V 5% off a direct simulation, and these forms 2% off. The committed tests hold lookups between grid points to 5% in current and gm/ID and 15% in gds.

A request outside the grid, above the peak or beyond the strong-inversion end of the curve is an error that names the axis and its range, for example

    gm/ID = 25 /V is above the weak-inversion peak 18.37 /V of nfet_g5v0d10v5 tt at L = 1 um, VDS = 0.35 V, VSB = 0 V

A missing, empty, truncated or garbled table is an error that names the file.

`reigm lookup DEVICE CORNER --l L --vds V --vsb V --gm-id X` (or `--id-w X`) prints one point from the command line.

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

## Tests

| test | what it compares |
|---|---|
| test_grid_point_against_direct_op | every kind of table figure at one grid point of each device against a lone device in ngspice, gm, gds and gmb by finite differences and Cgg by .ac |
| test_corner_lookup_between_grid_points, test_design_lookup_between_grid_points | lookups between grid points against a direct run at the bias they return |
| test_slow_corner_at_the_typical_current_density | the corner lookup at ss against a direct run at 85 C |
| test_cascode_resistance_needs_gmb | the cascode output resistance above |
| test_pmos_leakage_point_is_never_returned | the leakage example above |
| test_pelgrom_against_kit_parameters | the mismatch table above, pooled, within 10% of the hand value |
| test_weak_inversion_peak, test_request_just_past_an_edge_fails, test_gm_id_and_current_just_past_the_branch_fail, test_broken_table_fails_naming_the_file, test_nokit_sweep_fails_clearly | the peak finder, the grid edges and broken inputs |
