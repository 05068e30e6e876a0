Comparator trip points in the stage's timing: A at reference 0, D at the largest reference
* The comparators see the phases of the extracted clock generator on the
* stage's gate loads, B, C and D take their taps from the ladder that the other
* comparators' plates load, and every decision follows a conversion before it.
* Bank A is comparator A alone on a ladder of its own, bank D is A, B, C and D
* on one ladder as in the stage, with D judged at +0.75 V, where A is high.
* Both trip points are found together, by bisection over successive conversions.

.param period = {1/fs}
.param first = 50n
.param lsb = {(vrefp - vrefn)/8}

* bisection: a warm-up conversion, then six steps from +-range
.param range = 48m
.param update = 800n
.param window = 10n

* the first run measures the clock generator with the comparators idle, the
* second takes its edges for the comparators' phases and stops the clock
.param clock_on = 1
.param phases_on = 0
.param p1_rise = 5n p1_fall = 360n p1_edge = 1n p1_fall_edge = 1n
.param p1b_rise = 360n p1b_fall = 5n p1b_edge = 1n p1b_fall_edge = 1n
.param p1e_rise = 5n p1e_fall = 350n p1e_edge = 1n p1e_fall_edge = 1n
.param la_rise = 375n la_fall = 995n la_edge = 1n la_fall_edge = 1n
.param sw_rise = 395n sw_fall = 995n sw_edge = 1n sw_fall_edge = 1n
.param lbcd_rise = 425n lbcd_fall = 995n lbcd_edge = 1n lbcd_fall_edge = 1n

.csparam period = {period}
.csparam first = {first}
.csparam rail = {vdd}
.csparam range = {range}
.csparam update = {update}
.csparam window = {window}

vdd vdd 0 {vdd}
vss vss 0 0
vbias bias 0 {vdd}

* clock generator with its own IBIAS diode and the stage's gate loads, as in
* clock_phases
ibias_clock bias vbn_clock {ibias}
xbias_clock1 vbn_clock vbn_clock 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1
xbias_clock2 vbn_clock vbn_clock 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1
vclk clk 0 pulse(0 {clock_on*vdd} {first} 2n 2n {period/2 - 2n} {period})
xclock vdd vss clk vbn_clock p1 p1b p1e pr prb la sw lbcd p2 p2b clock
cp1 p1 0 185f
cp1b p1b 0 55f
cp1e p1e 0 70f
cpr pr 0 5f
cprb prb 0 5f
cla la 0 65f
csw sw 0 85f
clbcd lbcd 0 195f
cp2 p2 0 85f
cp2b p2b 0 5f

* the comparators' phases, each edge a ramp through the clock's 50% point
vphase_p1 phase_p1 0 pulse(0 {phases_on*vdd} {first + p1_rise - p1_edge/2} {p1_edge} {p1_fall_edge}
+ {p1_fall - p1_rise - (p1_edge + p1_fall_edge)/2} {period})
vphase_p1b phase_p1b 0 pulse({phases_on*vdd} 0 {first + p1b_fall - p1b_fall_edge/2} {p1b_fall_edge}
+ {p1b_edge} {p1b_rise - p1b_fall - (p1b_edge + p1b_fall_edge)/2} {period})
vphase_p1e phase_p1e 0 pulse(0 {phases_on*vdd} {first + p1e_rise - p1e_edge/2} {p1e_edge}
+ {p1e_fall_edge} {p1e_fall - p1e_rise - (p1e_edge + p1e_fall_edge)/2} {period})
vphase_la phase_la 0 pulse(0 {phases_on*vdd} {first + la_rise - la_edge/2} {la_edge} {la_fall_edge}
+ {la_fall - la_rise - (la_edge + la_fall_edge)/2} {period})
vphase_sw phase_sw 0 pulse(0 {phases_on*vdd} {first + sw_rise - sw_edge/2} {sw_edge} {sw_fall_edge}
+ {sw_fall - sw_rise - (sw_edge + sw_fall_edge)/2} {period})
vphase_lbcd phase_lbcd 0 pulse(0 {phases_on*vdd} {first + lbcd_rise - lbcd_edge/2} {lbcd_edge}
+ {lbcd_fall_edge} {lbcd_fall - lbcd_rise - (lbcd_edge + lbcd_fall_edge)/2} {period})

* VBN of the comparators from an IBIAS diode like the stage's
ibias bias vbn {ibias}
xbias1 vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1
xbias2 vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1
vrefp refp 0 {vrefp}
vrefn refn 0 {vrefn}

* Bisection state of each bank, in volts on 1 pF. In a window of each judged
* conversion's P2 a current moves it by one step: down when the comparator
* decided high, up when low. The steps halve from range/2.
.param first_update = {first + period + update}
vstep step 0 pwl(0 0
+ {first_update} 0 {first_update + 1n} 0.5 {first_update + window - 1n} 0.5 {first_update + window} 0
+ {first_update + period} 0 {first_update + period + 1n} 0.25 {first_update + period + window - 1n} 0.25 {first_update + period + window} 0
+ {first_update + 2*period} 0 {first_update + 2*period + 1n} 0.125 {first_update + 2*period + window - 1n} 0.125 {first_update + 2*period + window} 0
+ {first_update + 3*period} 0 {first_update + 3*period + 1n} 0.0625 {first_update + 3*period + window - 1n} 0.0625 {first_update + 3*period + window} 0
+ {first_update + 4*period} 0 {first_update + 4*period + 1n} 0.03125 {first_update + 4*period + window - 1n} 0.03125 {first_update + 4*period + window} 0
+ {first_update + 5*period} 0 {first_update + 5*period + 1n} 0.015625 {first_update + 5*period + window - 1n} 0.015625 {first_update + 5*period + window} 0)
* 1 pF times range over the window less one edge, so a level of 0.5 moves range/2
bstate_a state_a 0 i = {1p*range/(window - 1n)}*v(step)*tanh(20*(v(out_a)/{vdd} - 0.5))
cstate_a state_a 0 1p
rstate_a state_a 0 1e13
bstate_d state_d 0 i = {1p*range/(window - 1n)}*v(step)*tanh(20*(v(out_d)/{vdd} - 0.5))
cstate_d state_d 0 1p
rstate_d state_d 0 1e13

* bank A
xladder_a refp refn a1 a2 a3 a4 a5 a6 a7 vss ref_ladder
binp_a inp_a 0 v = {vcm} + v(state_a)/2
binn_a inn_a 0 v = {vcm} - v(state_a)/2
xcmp_a vdd vss vbn inp_a inn_a a4 a4 vdd phase_p1 phase_p1e phase_p1b phase_la out_a outb_a comparator

* bank D: A's decision picks the taps of B, C and D
xladder refp refn t1 t2 t3 t4 t5 t6 t7 vss ref_ladder
binp inp 0 v = {vcm} + ({6*lsb} + v(state_d))/2
binn inn 0 v = {vcm} - ({6*lsb} + v(state_d))/2
xa vdd vss vbn inp inn t4 t4 vdd phase_p1 phase_p1e phase_p1b phase_la a ab comparator
xb vdd vss vbn inp inn t5 t3 a phase_p1 phase_p1e phase_sw phase_lbcd b bb comparator
xc vdd vss vbn inp inn t6 t2 a phase_p1 phase_p1e phase_sw phase_lbcd c cb comparator
xd vdd vss vbn inp inn t7 t1 a phase_p1 phase_p1e phase_sw phase_lbcd out_d outb_d comparator

* The decisions need the tighter truncation error: with the default, D's
* trip point moved by up to 12 mV between maximum steps of 0.25 and 2 ns.
* Without a shunt on every node, some samples' first operating point stepped
* through values that the resistor model refuses, and one run at
* fast_cold_high stopped with a time step too small on VBN.
.option klu trtol=1 rshunt=1e12

.control
set num_threads=1

* the clock generator's phases in its second conversion, as clock_phases
* judges them; each edge by its 50% point and its 20 to 80% time
let t0 = first + period
let stop = t0 + 0.7*period
tran 1n $&stop 0 2n
let half = rail/2
let low = 0.2*rail
let high = 0.8*rail

* a measure that fails leaves its edge at -1, and the run stops below
let p1_rise = -1
let p1_edge = -1
let p1_fall = -1
let p1_fall_edge = -1
let p1b_fall = -1
let p1b_fall_edge = -1
let p1b_rise = -1
let p1b_edge = -1
let p1e_rise = -1
let p1e_edge = -1
let p1e_fall = -1
let p1e_fall_edge = -1
let la_rise = -1
let la_edge = -1
let la_fall = -1
let la_fall_edge = -1
let sw_rise = -1
let sw_edge = -1
let sw_fall = -1
let sw_fall_edge = -1
let lbcd_rise = -1
let lbcd_edge = -1
let lbcd_fall = -1
let lbcd_fall_edge = -1

meas tran p1_rise_at when v(p1)=$&half rise=1 td=$&t0
meas tran p1_rise_low when v(p1)=$&low rise=1 td=$&t0
meas tran p1_rise_high when v(p1)=$&high rise=1 td=$&t0
meas tran p1_fall_at when v(p1)=$&half fall=1 td=$&t0
meas tran p1_fall_low when v(p1)=$&low fall=1 td=$&t0
meas tran p1_fall_high when v(p1)=$&high fall=1 td=$&t0
meas tran p1b_fall_at when v(p1b)=$&half fall=1 td=$&t0
meas tran p1b_fall_low when v(p1b)=$&low fall=1 td=$&t0
meas tran p1b_fall_high when v(p1b)=$&high fall=1 td=$&t0
meas tran p1b_rise_at when v(p1b)=$&half rise=1 td=$&t0
meas tran p1b_rise_low when v(p1b)=$&low rise=1 td=$&t0
meas tran p1b_rise_high when v(p1b)=$&high rise=1 td=$&t0
meas tran p1e_rise_at when v(p1e)=$&half rise=1 td=$&t0
meas tran p1e_rise_low when v(p1e)=$&low rise=1 td=$&t0
meas tran p1e_rise_high when v(p1e)=$&high rise=1 td=$&t0
meas tran p1e_fall_at when v(p1e)=$&half fall=1 td=$&t0
meas tran p1e_fall_low when v(p1e)=$&low fall=1 td=$&t0
meas tran p1e_fall_high when v(p1e)=$&high fall=1 td=$&t0
meas tran la_rise_at when v(la)=$&half rise=1 td=$&t0
meas tran la_rise_low when v(la)=$&low rise=1 td=$&t0
meas tran la_rise_high when v(la)=$&high rise=1 td=$&t0
meas tran la_fall_at when v(la)=$&half fall=1 td=$&t0
meas tran la_fall_low when v(la)=$&low fall=1 td=$&t0
meas tran la_fall_high when v(la)=$&high fall=1 td=$&t0
meas tran sw_rise_at when v(sw)=$&half rise=1 td=$&t0
meas tran sw_rise_low when v(sw)=$&low rise=1 td=$&t0
meas tran sw_rise_high when v(sw)=$&high rise=1 td=$&t0
meas tran sw_fall_at when v(sw)=$&half fall=1 td=$&t0
meas tran sw_fall_low when v(sw)=$&low fall=1 td=$&t0
meas tran sw_fall_high when v(sw)=$&high fall=1 td=$&t0
meas tran lbcd_rise_at when v(lbcd)=$&half rise=1 td=$&t0
meas tran lbcd_rise_low when v(lbcd)=$&low rise=1 td=$&t0
meas tran lbcd_rise_high when v(lbcd)=$&high rise=1 td=$&t0
meas tran lbcd_fall_at when v(lbcd)=$&half fall=1 td=$&t0
meas tran lbcd_fall_low when v(lbcd)=$&low fall=1 td=$&t0
meas tran lbcd_fall_high when v(lbcd)=$&high fall=1 td=$&t0

* times from the conversion's CLK edge; a ramp of 0 to vdd takes the 20 to
* 80% time over 0.6. LA, SW and LBCD fall just after the next edge, which we
* measure as the fall of the conversion before.
let p1_rise = p1_rise_at - t0
let p1_edge = (p1_rise_high - p1_rise_low)/0.6
let p1_fall = p1_fall_at - t0
let p1_fall_edge = (p1_fall_low - p1_fall_high)/0.6
let p1b_fall = p1b_fall_at - t0
let p1b_fall_edge = (p1b_fall_low - p1b_fall_high)/0.6
let p1b_rise = p1b_rise_at - t0
let p1b_edge = (p1b_rise_high - p1b_rise_low)/0.6
let p1e_rise = p1e_rise_at - t0
let p1e_edge = (p1e_rise_high - p1e_rise_low)/0.6
let p1e_fall = p1e_fall_at - t0
let p1e_fall_edge = (p1e_fall_low - p1e_fall_high)/0.6
let la_rise = la_rise_at - t0
let la_edge = (la_rise_high - la_rise_low)/0.6
let la_fall = la_fall_at - t0 + period
let la_fall_edge = (la_fall_low - la_fall_high)/0.6
let sw_rise = sw_rise_at - t0
let sw_edge = (sw_rise_high - sw_rise_low)/0.6
let sw_fall = sw_fall_at - t0 + period
let sw_fall_edge = (sw_fall_low - sw_fall_high)/0.6
let lbcd_rise = lbcd_rise_at - t0
let lbcd_edge = (lbcd_rise_high - lbcd_rise_low)/0.6
let lbcd_fall = lbcd_fall_at - t0 + period
let lbcd_fall_edge = (lbcd_fall_low - lbcd_fall_high)/0.6
let found = 1
let found = found*(p1_rise gt 0)
let found = found*(p1_edge gt 0)
let found = found*(p1_fall gt 0)
let found = found*(p1_fall_edge gt 0)
let found = found*(p1b_fall gt 0)
let found = found*(p1b_fall_edge gt 0)
let found = found*(p1b_rise gt 0)
let found = found*(p1b_edge gt 0)
let found = found*(p1e_rise gt 0)
let found = found*(p1e_edge gt 0)
let found = found*(p1e_fall gt 0)
let found = found*(p1e_fall_edge gt 0)
let found = found*(la_rise gt 0)
let found = found*(la_edge gt 0)
let found = found*(la_fall gt 0)
let found = found*(la_fall_edge gt 0)
let found = found*(sw_rise gt 0)
let found = found*(sw_edge gt 0)
let found = found*(sw_fall gt 0)
let found = found*(sw_fall_edge gt 0)
let found = found*(lbcd_rise gt 0)
let found = found*(lbcd_edge gt 0)
let found = found*(lbcd_fall gt 0)
let found = found*(lbcd_fall_edge gt 0)
if found = 0
  echo "a phase edge of the clock generator was not found"
  quit 1
end
let window_ns = (sw_rise - p1_fall)*1e9
let strobe_ns = (lbcd_rise - sw_rise)*1e9
echo "window_ns = $&window_ns"
echo "strobe_ns = $&strobe_ns"

alterparam p1_rise = $&p1_rise
alterparam p1_edge = $&p1_edge
alterparam p1_fall = $&p1_fall
alterparam p1_fall_edge = $&p1_fall_edge
alterparam p1b_fall = $&p1b_fall
alterparam p1b_fall_edge = $&p1b_fall_edge
alterparam p1b_rise = $&p1b_rise
alterparam p1b_edge = $&p1b_edge
alterparam p1e_rise = $&p1e_rise
alterparam p1e_edge = $&p1e_edge
alterparam p1e_fall = $&p1e_fall
alterparam p1e_fall_edge = $&p1e_fall_edge
alterparam la_rise = $&la_rise
alterparam la_edge = $&la_edge
alterparam la_fall = $&la_fall
alterparam la_fall_edge = $&la_fall_edge
alterparam sw_rise = $&sw_rise
alterparam sw_edge = $&sw_edge
alterparam sw_fall = $&sw_fall
alterparam sw_fall_edge = $&sw_fall_edge
alterparam lbcd_rise = $&lbcd_rise
alterparam lbcd_edge = $&lbcd_edge
alterparam lbcd_fall = $&lbcd_fall
alterparam lbcd_fall_edge = $&lbcd_fall_edge
alterparam clock_on = 0
alterparam phases_on = 1
reset
let stop = first + 6*period + update + 2*window
tran 1n $&stop 0 10n

* a state that ends at the edge of its range lies beyond it
let edge = range*(1 - 1/64) - range/1000
meas tran state_a_end find v(state_a) at=$&stop
meas tran state_d_end find v(state_d) at=$&stop
let offset_a = state_a_end*1000
let offset_d = state_d_end*1000
if abs(state_a_end) > edge
  let offset_a = range*1000*state_a_end/abs(state_a_end)
end
if abs(state_d_end) > edge
  let offset_d = range*1000*state_d_end/abs(state_d_end)
end
echo "offset_a_mv = $&offset_a"
echo "offset_d_mv = $&offset_d"

* a statistic over the samples needs one value a sample, so the rows judge
* the case of larger magnitude, which holds the other within the same limits
let offset = offset_d
if abs(offset_a) > abs(offset_d)
  let offset = offset_a
end
echo "offset_mv = $&offset"
.endc
.end
