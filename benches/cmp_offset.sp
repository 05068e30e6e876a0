Comparator trip point by bisection: A at reference 0, D at the largest reference
* One conversion of 40 ns a step: P1E falls at 8 ns and P1 at 10 ns, the plates
* go to the taps at 11 ns, and the strobe follows the plate move by the stage's
* planned delays scaled to two thirds for the fast corner (finding S4): 6.7 ns
* for A, 16.7 ns for B, C and D. The input is INP - INN about the reference.
* Case A puts both taps on T4; case D puts TH on T7 and TL on T1 with SEL high,
* as A's decision leaves them for an input near +0.75 V. offset_mv is the
* larger in magnitude of the two.

.param span = 0.06
.param lsb = {(vrefp - vrefn)/8}

vdd vdd 0 {vdd}
vss vss 0 0

* VBN from an IBIAS diode like the stage's, two fingers of L = 4 um
vbias bias 0 {vdd}
ibias bias vbn {ibias}
xbias1 vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1
xbias2 vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1

* case 0 is A, case 1 is D
vcase case 0 dc 0
vdiff vd 0 dc 0
binp inp 0 v={vcm} + (v(vd) + v(case)*6*lsb)/2
binn inn 0 v={vcm} - (v(vd) + v(case)*6*lsb)/2
bth th 0 v={vcm} + v(case)*3*lsb
btl tl 0 v={vcm} - v(case)*3*lsb
vsel sel 0 {vdd}

vp1 p1 0 pulse({vdd} 0 10n 0.2n 0.2n 29n 40n)
vp1e p1e 0 pulse({vdd} 0 8n 0.2n 0.2n 31n 40n)
vsw sw 0 pulse(0 {vdd} 11n 0.2n 0.2n 27n 40n)
vsa sa 0 pulse(0 {vdd} 17.7n 0.2n 0.2n 20.3n 40n)
vsd sd 0 pulse(0 {vdd} 27.7n 0.2n 0.2n 10.3n 40n)
bst strobe 0 v=v(case) > 0.5 ? v(sd) : v(sa)

xdut vdd vss vbn inp inn th tl sel p1 p1e sw strobe out outb comparator

.control
set num_threads=1
* vectors made before the first analysis live in the const plot and so last
* through every run
let case = 0
let offset_a = 0
let offset_d = 0
let offset = 0
while case < 2
  alter vcase dc = $&case
  let low = -0.06
  let high = 0.06
  let k = 0
  while k < 10
    let middle = (low + high)/2
    alter vdiff dc = $&middle
    tran 0.1n 40n 0 0.2n
    meas tran decided find v(out) at=39n
    meas tran rail find v(vdd) at=39n
    if decided > rail/2
      let high = middle
    else
      let low = middle
    end
    let k = k + 1
  end
  if case = 0
    let offset_a = (low + high)/2*1000
  else
    let offset_d = (low + high)/2*1000
  end
  let case = case + 1
end
echo "offset_a_mv = $&offset_a"
echo "offset_d_mv = $&offset_d"
* a statistic over the samples needs one value a sample, so the rows judge
* the case of larger magnitude, which holds the other within the same limits
if abs(offset_a) > abs(offset_d)
  let offset = offset_a
else
  let offset = offset_d
end
echo "offset_mv = $&offset"
.endc
.end
