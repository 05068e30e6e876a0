Design review
=============

The design review looked at the plan of the 3-bit modified flash pipeline
stage (1 MS/s, under 40 uA, SKY130 thick-oxide devices) and of reigm, the
gm/ID tool that sizes its OTA and comparator. It took place before any design
work and worked against the requirements and the specification only. Each
finding was shown with a failing case, by hand calculation or by a small
ngspice run of one or two devices on the kit's models, and the plan was then
fixed as stated in the design review of the plan. No limit of the
specification was changed.

So far we have built the reigm device tables, lookups, OTA sizing and
comparator sizing (doc/reigm.md), the MDAC capacitor array (cell mdac_caps,
with the bench mdac_gain, which checks the flip-around gain of each side with
an ideal amplifier on the extracted array, 8 within 0.5% at every corner),
the reference ladder (cell ref_ladder, with the bench ladder_taps), the OTA
(cell ota, doc/ota.md) and the comparator (cell comparator, with the bench
cmp_offset, doc/comparator.md). The stage and the stage benches do not exist
yet, so most rows below name a test that is not built yet.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 30 15

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - A preamplifier that adds an input pair and a tap pair has both pairs
       fully steered at D's threshold (0.75 V differential each). Its gain
       there is 1e-6 of the gain at zero, and 1% of tail mismatch moves D's
       trip point from 0.75 V to 0.27 V or stops it tripping.
     - blocks the cmp_offset rows and the code
     - Every comparator samples INP and INN on its own capacitors at P1E
       together with the MDAC, then moves its plates to the taps that A
       selects. One pair then works around zero at every threshold, and all
       four comparators are the same cell.
     - cmp_offset at references 0 and 0.75 V, stage_ramp transitions and
       stage_residue codes
   * - R2
     - At 0.375 uA per input device gm is 7.1 uS, a preamplifier gain of 3.2
       into 450 kOhm instead of 5 to 10. With 30 samples and a true sigma of
       10 mV, 46% of seeds measure a 3 sigma above 30 mV.
     - blocks the cmp_offset rows
     - Budget of 7 mV random sigma and 5 mV systematic offset. The
       preamplifier has a gain of 6 or more and a time constant of 7 ns or
       less at about 1.8 uA each. The current budget was redone (34.7 uA).
     - cmp_offset rows on the extracted comparator in the stage's timing
       (doc/comparator.md). reigm's comparator sizing checks
       its offset prediction against a 30-sample Monte Carlo of the
       schematic. The comparator now stores the preamplifier's offset on its
       input capacitors, so the pair counts divided by 1 + A and a gain of 3
       to 5 is enough (doc/reigm.md)
   * - R3
     - A diode-connected VBREF replica runs near 1 V VDS while the sense
       device sits at 0.28 V. The SC CMFB passes the gate difference to the
       output one to one (36 mV at tt, 44 mV at ss and -40 C, 96 mV there
       with VCMI 0.1 V low).
     - blocks output_cm
     - VBREF is made by a replica half circuit, so its sense device sees the
       real tail VDS.
     - stage_op ocm_v at every corner and at the crossings; not built yet
   * - R4
     - The input device needs a VGS of 0.95 to 1.08 V, not 0.9 V. A fixed
       VCMI of 1.25 V leaves 0.17 V on the tail at ss and -40 C, and the
       fixed part of the tail loses 20% of its current.
     - blocks output_cm at a crossing and cuts headroom
     - VCMI comes from a replica input device stacked on a replica tail held
       at 0.3 V, so it follows the input VGS.
     - stage_op at the crossings and the tail VDS printed by ota_ac; not
       built yet
   * - R5
     - The gain prediction used gm/gds alone. At the cascode VSB of 0.3 to
       0.7 V gmb is 0.28 gm, and the half-circuit gain came out 42,000
       against 54,000 simulated (22% low).
     - breaks the 15% agreement
     - The tables store gmb_w, and each cascode uses (gm + gmb)/gds + 1.
     - test_cascode_resistance_needs_gmb, a two-device .op: the output
       resistance with gmb is 0.2% off ngspice and without it 23.7% low.
       test_agreement_within_tolerance holds the DC gain of every sized OTA
       within 15% of ngspice (worst 6.2%).
   * - R6
     - A fault that swaps the VDS and VSB axes turns every VSB = 0 request
       into VDS = 0, which is below the grid. Sizing stops with a range error
       before any comparison, and a crash does not count as a catch.
     - breaks the planted fault
     - The patch reads the wrong axis while every request stays inside the
       grid, and the says text of the fault matches only the tolerance
       report.
     - the [[fault]] entry lut_wrong_axis, whose patch reads the small-signal
       columns through a wrongly ordered (VSB, VDS) index; the agreement test
       is its command and its says text is the tolerance report. On a patched
       copy six cases missed their gain by 60 to 77%. Four others could no
       longer be sized to their gain row, which the test reports beside the
       tolerance misses.
   * - R7
     - A lookup of gm/ID 16 at ss and 85 C returns 0.18 uA/um, but the bias
       holds 0.50 uA/um, where gm/ID is 13.8. gm1 came out 16% and the gain
       about 4 dB optimistic, and designs near gm/ID 18 failed at the ss
       peak.
     - hides lost margin and breaks sizing over the case set
     - The tables are swept at the corner temperatures (tt 27 C, ss 85 C,
       ff -40 C). Other corners are looked up at the fixed current density,
       not at the same gm/ID.
     - test_slow_corner_at_the_typical_current_density: gm/ID 16 at tt is
       0.374 uA/um, which gives gm/ID 13.5 at ss and 85 C, within 5% of a
       direct run there, and a gm/ID of 16 at ss stops at the peak (15.4).
       The agreement test compares the stage's OTA at ss and ff too (worst
       error 4.8%, GBW at ss).
   * - R8
     - The cascode multiplies the output resistance of the input device by
       about 320. With the input pair at L = 0.5 um the OTA still has about
       72 dB (71 dB at ss and 85 C) by hand calculation, above the 60 dB row.
     - the planted fault is not caught
     - No fix, because catching it would mean weakening the OTA. The fault
       entry is written with the OTA and its figures are measured. If it is
       not caught it stands as a listed miss with those figures.
     - the minimum-length [[fault]] entry and its listed figures; not built
       yet
   * - R9
     - At 85 C with MIM capacitance 16% below nominal, Cu = 100 fF gives
       1.07 mV rms of output noise against the 1.0 mV row.
     - breaks the noise stretch row at a crossing
     - Cu = 125 fF (about 0.96 mV there), for about 3% more gm1 because the
       load dominates CL,eff. The built mdac_caps array uses half units of
       62.5 fF.
     - stage_noise and the crossings run; not built yet
   * - R10
     - Six benches at three corners plus 30 Monte Carlo samples at 2 minutes
       each are 96 CPU minutes, about 77 minutes of CI against the 60 minute
       limit.
     - breaks the CI time limit
     - Caps that add up with every run serial: 45 s per corner run, 15 s per
       mismatch sample (bisection in one ngspice process), 46 minutes in
       all.
     - the measured times of a clean .ci/run and of each bench, given in
       each closing note
   * - R11
     - A stage that drives a copy of itself sees 1 pF plus 160 fF per side,
       not 500 fF. With live-input comparators the next stage would also
       judge a residue that is already reset.
     - minor for this release
     - The comparators now hold their own sample (R1), which removes the
       timing fault. Later stages of a cascade are scaled down.
     - the cascade bench of the next release; not built yet

Second review
-------------

The five cases below were found later by reading the plan and the
specification. Nothing was simulated for them. None of the parts involved is
built yet, so the fix column gives the rule that the part will follow.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 30 15

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - S1
     - The bias, VCMI and VBREF branches share 3.5 uA, so the replica half
       circuit gets about 1 uA, a seventh of the OTA's 7.2 uA half. Scaled
       from 10 um2 PMOS loads at gm/ID 8, the replica load is 1.4 um2, with
       a threshold sigma of 17/sqrt(1.4) = 14 mV, or 11% of its current. The
       sense device (gm/ID 7, half the tail) needs about 33 mV of gate shift
       per sigma, which reaches the output one to one, so 3 sigma is about
       100 mV against 50 mV. Only cmp_offset runs with mismatch and stage_op
       is nominal, so no bench sees this.
     - blocks output_cm, unseen
     - The output common mode gets a mismatch budget, and the replica, the
       loads and the sense device are sized from it.
     - ota_ocm_samples, 30 fixed-seed samples of the OTA with its own SC
       CMFB in a flip-around loop, held to 1.60 to 1.70 V. The replica is the
       OTA at a quarter of its current in every branch, so the bias errors
       cancel, and reigm sizes it for 10 mV of output common-mode sigma
       (predicted 9.0 mV, 9.0 mV over the samples on the schematic, doc/ota.md).
   * - S2
     - The ladder current leaves REFP and returns into REFN, so a bench that
       adds the signed average currents of the five sources counts +5 and
       -5 uA as zero. With VDD at 35 uA, IBIAS at 1 uA and a 5 uA ladder the
       stage draws 41 uA, but the bench reads 36 uA. Part of the MDAC
       reference charge cancels in the same way.
     - hides a break of supply_current
     - supply_ua is the sum of the average currents that each source
       delivers into the stage. A source that receives current counts as
       zero and is never subtracted.
     - stage_op supply_ua, on the stage's schematic at every corner (the
       stage's document, Benches); tests/test_stage_benches.py holds it to a
       hand sum in which a receiving source would count -2 uA
   * - S3
     - ocm_v is averaged over whole periods. The outputs are shorted for
       540 ns of every 1000 ns and the CMFB refresh capacitors connect only
       in P2, so 1.65 V in reset and 1.73 V in P2 average to about 1.69 V
       and pass, although the sampled residue is 80 mV off.
     - hides a break of output_cm
     - Only the supply current is averaged. ocm_v is (OUTP + OUTN)/2 just
       before P2 ends in each settled conversion, and the bench reports the
       value furthest from 1.65 V.
     - stage_op ocm_v, on the stage's schematic at every corner;
       tests/test_stage_benches.py checks the reading time and the choice of
       the furthest value in both orders
   * - S4
     - A's plates move at 495 ns and LA comes at 505 ns, against a
       preamplifier time constant of up to 7 ns. At the fast corner the
       delays shrink to about two thirds, leaving A 6.7 ns, and the gain of
       6 reaches only 3.7. The latch then adds 29/3.7 = 7.9 mV and the 4 um2
       pair 5.8 mV, a sigma of 9.8 mV and a 3 sigma of about 29 mV before
       the 5 mV systematic offset, capacitor mismatch and charge injection.
       cmp_offset runs without the stage's clock generator, so it misses
       this.
     - blocks the cmp_offset rows
     - The shortest plate-to-LA delay is set from the settling of the
       preamplifier at the fast corner.
     - cmp_offset with the extracted clock generator's own delays at every
       corner
   * - S5
     - Settling is checked on one conversion, which can be the easier of two
       residue steps. When Cf flips it brings its sampled input to the
       output, which first jumps by about +0.15 V. Just below Vin = +1 V the
       residue is +1 V and 0.85 V is left to settle. Just above +0.75 V the
       residue is -1 V and 1.15 V is left, 1.35 times more before slewing.
       The bench can then read 0.16% and pass while the stage has 0.22%.
     - hides a break of settling
     - The conversions just inside both edges of the outermost codes are
       repeated with a long P2, including Vin just above +0.75 V and just
       below -0.75 V, and the signed error of largest magnitude is reported.
     - stage_residue settle_pct, on the stage's schematic at every corner,
       from conversions at -0.98, -0.80, +0.80 and +0.98 V with a P2 of about
       5 us; tests/test_stage_benches.py checks the sign and the reading times

Third review
------------

After the OTA and the comparator were built, the plan was read once more
against the specification and the measured cells: the new conversion
timing, the clock generator, the switches, the ladder, the budgets and the CI
time. The figures come from the cells' documents, the extracted ota_ac logs
of a clean CI build and hand calculation. Only T1 was checked by a
simulation, a flip-around run of the extracted OTA at slow_hot_low with ideal
switches and DAC levels.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 30 15

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - T1
     - At slow_hot_low the extracted OTA has a GBW of 16.9 MHz, so with
       beta = 0.119 the loop time constant is about 80 ns, not 67 ns. A P2
       of 412 ns leaves e^(-412/80) = 0.55% of a 1.15 V step, 0.28 to 0.34%
       of full scale against 0.2%, and takes 0.55% off the residue gain,
       which with the other terms reaches 1.26% against 1%. The flip-around
       run left 5.3 mV (0.26% of full scale) after 412 ns and 1.3 to 1.7 mV
       after 523 ns.
     - breaks settling and residue_gain at slow_hot_low
     - P1 ends about 365 ns after the rising edge of CLK, from an internal
       delay, and P2 lasts 565 ns, at least 500 ns at every corner. The
       residue gain budget has a settling term of 0.2%.
     - the rows clock_p2_length and clock_p2_length_duty of clock_phases,
       at every corner on the extracted clock generator; stage_residue
       settle_pct and gain at slow_hot_low, on the stage's schematic until the
       stage is laid out (the stage's document, Results)
   * - T2
     - The plan shrank every delay to two thirds at the fast corner but held
       the gap from LA to SW against A's decision time at the slow corner
       (4.6 ns extracted) plus logic plus 3 ns, at least 7.6 ns, while 10 ns
       times two thirds is 6.7 ns. The row fails at ff with no logic at all.
     - breaks a gap row of clock_phases
     - Every gap is held at each corner against that corner's own decision
       times. The delay cells are biased from IBIAS, so the delays hardly
       move over the corners, and clock_phases measures them.
     - the gap rows of clock_phases (clock_p1e_before_p1 to
       clock_p2_before_p1) at every corner on the extracted clock generator.
       The measured delays move more than the plan said, since the wiring
       and the devices load them more than a MIM would (the clock
       generator's document, Plan and measurement)
   * - T3
     - The CI table gave 7.5 minutes to 30 mismatch samples of two benches
       at 15 s each (that is 15 minutes) and left out the wrong-axis fault's
       rerun of the agreement test. With the tests at their measured 10
       minutes on two cores the total reached 60 of 60 minutes.
     - breaks the CI time limit once the stage benches go in
     - 60 samples at 10 s or less, every fault command in the CI table, and
       the tests cut to 4 minutes on two cores with every case kept.
     - the measured time of a clean .ci/run on two cores and of its
       tests. After the repairs of the third review the tests took 444 s
       and the whole .ci/run 957 s (a clean clone, CI=true, empty HOME,
       cores 0 and 1). The tests are still over their 4 minutes, because the
       comparator agreement runs 186 Monte Carlo bisections of about 2.2 s
       and 8 two-conversion trip points of about 14 s with every case kept;
       the row miss:plan:tests-time of signoff/pending holds it open
   * - T4
     - A 1 pF decoupling capacitor on a ladder tap of 96 kOhm has a time
       constant of 96 ns and keeps about 15 mV of a 20 fC kick at LBCD,
       where the bare tap (about 40 fF, 4 ns) keeps under a millivolt.
     - below the bar; no row sees it yet
     - No tap decoupling. If the transition bench shows a kick, the ladder
       resistance is lowered or the gap from SW to LBCD grows.
     - stage_ramp transitions, and cmp_offset's bank D with the extracted
       ladder and the other comparators' plates

Fourth review
-------------

One finding of a later reading concerns the comparators in the stage.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 30 15

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - F6
     - B, C and D float from P1's fall to SW; injection overdrives their
       preamplifiers and the ladder's kick outlasts LBCD. D's threshold sat
       26 mV out.
     - blocks the offset rows
     - Outputs shorted until SW; input gates 0.42 um.
     - cmp_offset, stage_ramp
