Clock generator phases: gaps, P2 length, complement skew and supply current over one conversion
* The first conversion starts from the state that the operating point leaves,
* so we judge the second one, from the CLK edge at 1050 ns to the next at
* 2050 ns.

.param period = {1/fs}
.param duty = 0.5
.param loads = 1
.param first = 50n
.csparam t0 = {first + period + 1n}
.csparam t1 = {first + 2*period + 1n}
.csparam tp = {period}
.csparam rail = {vdd}

vdd vdd 0 {vdd}
vss vss 0 0

* VBN from an IBIAS diode like the stage's, two fingers of L = 4 um
vbias bias 0 {vdd}
ibias bias vbn {ibias}
xbias1 vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1
xbias2 vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1

vclk clk 0 pulse(0 {vdd} {first} 2n 2n {duty*period - 2n} {period})

xdut vdd vss clk vbn p1 p1b p1e pr prb la sw lbcd p2 p2b clock

* gate loads of the stage on each phase: the largest over the three corners
* that gate_loads measures on the extracted comparators, OTA and array and
* the stage's switches, plus 2%, rounded up to 5 fF. The wiring between the
* cells is not drawn yet and is not in them.
cp1 p1 0 {loads*185f}
cp1b p1b 0 {loads*55f}
cp1e p1e 0 {loads*70f}
cpr pr 0 {loads*5f}
cprb prb 0 {loads*5f}
cla la 0 {loads*65f}
csw sw 0 {loads*85f}
clbcd lbcd 0 {loads*195f}
cp2 p2 0 {loads*85f}
cp2b p2b 0 {loads*5f}

.control
set num_threads=1
let stop = t1 + 0.25*tp
tran 0.1n $&stop 0 0.2n

let half = rail/2
meas tran p1e_fall when v(p1e)=$&half fall=1 td=$&t0
meas tran p1_fall when v(p1)=$&half fall=1 td=$&t0
meas tran la_rise when v(la)=$&half rise=1 td=$&t0
meas tran sw_rise when v(sw)=$&half rise=1 td=$&t0
meas tran lbcd_rise when v(lbcd)=$&half rise=1 td=$&t0
meas tran pr_fall when v(pr)=$&half fall=1 td=$&t0
meas tran p2_rise when v(p2)=$&half rise=1 td=$&t0
meas tran p2_fall when v(p2)=$&half fall=1 td=$&t1
meas tran sw_fall when v(sw)=$&half fall=1 td=$&t1
meas tran p1_rise when v(p1)=$&half rise=1 td=$&t1

let gap_p1e_p1 = (p1_fall - p1e_fall)*1e9
echo "gap_p1e_p1_ns = $&gap_p1e_p1"
let gap_p1_la = (la_rise - p1_fall)*1e9
echo "gap_p1_la_ns = $&gap_p1_la"
let gap_la_sw = (sw_rise - la_rise)*1e9
echo "gap_la_sw_ns = $&gap_la_sw"
let gap_sw_lbcd = (lbcd_rise - sw_rise)*1e9
echo "gap_sw_lbcd_ns = $&gap_sw_lbcd"
let gap_lbcd_p2 = (p2_rise - lbcd_rise)*1e9
echo "gap_lbcd_p2_ns = $&gap_lbcd_p2"
let gap_pr_p2 = (p2_rise - pr_fall)*1e9
echo "gap_pr_p2_ns = $&gap_pr_p2"
let gap_p2_p1 = (p1_rise - p2_fall)*1e9
echo "gap_p2_p1_ns = $&gap_p2_p1"
let gap_sw_p1 = (p1_rise - sw_fall)*1e9
echo "gap_sw_p1_ns = $&gap_sw_p1"
let p1_length = (p1_fall - t1 + tp)*1e9
echo "p1_ns = $&p1_length"
let p2_length = (p2_fall - p2_rise)*1e9
echo "p2_ns = $&p2_length"

* complement skew: each phase against its complement, at both edges
meas tran p1b_rise when v(p1b)=$&half rise=1 td=$&t0
meas tran p1b_fall when v(p1b)=$&half fall=1 td=$&t1
meas tran prb_rise when v(prb)=$&half rise=1 td=$&t0
meas tran pr_rise when v(pr)=$&half rise=1 td=$&t1
meas tran prb_fall when v(prb)=$&half fall=1 td=$&t1
meas tran p2b_fall when v(p2b)=$&half fall=1 td=$&t0
meas tran p2b_rise when v(p2b)=$&half rise=1 td=$&t1
let skew_p1_fall = abs(p1b_rise - p1_fall)
let skew_p1_rise = abs(p1b_fall - p1_rise)
let skew_pr_fall = abs(prb_rise - pr_fall)
let skew_pr_rise = abs(prb_fall - pr_rise)
let skew_p2_fall = abs(p2b_fall - p2_rise)
let skew_p2_rise = abs(p2b_rise - p2_fall)
* the larger of the two edges, as (a + b + |a - b|)/2
let skew_p1 = 1e9*(skew_p1_fall + skew_p1_rise + abs(skew_p1_fall - skew_p1_rise))/2
echo "skew_p1_ns = $&skew_p1"
let skew_pr = 1e9*(skew_pr_fall + skew_pr_rise + abs(skew_pr_fall - skew_pr_rise))/2
echo "skew_pr_ns = $&skew_pr"
let skew_p2 = 1e9*(skew_p2_fall + skew_p2_rise + abs(skew_p2_fall - skew_p2_rise))/2
echo "skew_p2_ns = $&skew_p2"

* supply current over the whole conversion
meas tran charge integ i(vdd) from=$&t0 to=$&t1
let supply = -charge/(t1 - t0)*1e6
echo "supply_ua = $&supply"
.endc
.end
