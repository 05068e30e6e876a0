Stage operating point: supply current and output common mode over a few conversions
* The input alternates between two fixed levels, one on each side of A's
* threshold, so both DAC states of every group are exercised. The first
* conversions let the CMFB capacitors charge up from the operating point;
* the last ones are judged.

.param period = {1/fs}
.param first = 50n
.param level = 0.3
.param warmup = 2
.param judged = 2
.csparam period = {period}
.csparam first = {first}
.csparam warmup = {warmup}
.csparam judged = {judged}
.csparam rail = {vdd}
.csparam vcm = {vcm}

* supplies, each with its own source so that its current can be judged
vdd vdd 0 {vdd}
vss vss 0 0
vrefp refp 0 {vrefp}
vrefn refn 0 {vrefn}
vcm vcm 0 {vcm}
vbias bias 0 {vdd}
ibias bias ibias {ibias}

* conversions begin at the CLK rising edges; the input moves in the middle
* of P2, after it was sampled
vclk clk 0 pulse(0 {vdd} {first} 2n 2n {period/2 - 2n} {period})
vin in 0 pulse({level} {-level} {first + 0.7*period} 10n 10n {period - 10n} {2*period})
einp inp 0 vol = {vcm + v(in)/2}
einn inn 0 vol = {vcm - v(in)/2}

xdut vdd vss inp inn outp outn refp refn vcm ibias clk d2 d1 d0 a b c d stage
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* The summing nodes and the CMFB node have no DC path, so they start at
* VCMI and VBREF, which an operating point finds first.
.param sum_start = 1.25
.param cmfb_start = 0.97
.ic v(xdut.sump)={sum_start} v(xdut.sumn)={sum_start} v(xdut.cmfb)={cmfb_start} v(outp)={vcm} v(outn)={vcm}

* The delay cells of the clock generator need the tighter truncation error:
* with the default, steps of 1 ns already move their edges by several ns.
.option klu trtol=1

.control
set num_threads=1
op
let vcmi_start = v(xdut.vcmi)
let vbref_start = v(xdut.xota.vbref)
alterparam sum_start = $&vcmi_start
alterparam cmfb_start = $&vbref_start
reset
let stop = first + (warmup + judged)*period + 0.1*period
tran 1n $&stop 0 2n

* each judged conversion ends where P2 falls
let half = rail/2
let start = first + warmup*period
let ocm = (v(outp) + v(outn))/2
let ocm_worst = vcm
let index = 1
while index <= judged
  let from = start + (index - 1)*period + 0.5*period
  meas tran p2_end when v(xdut.p2)=$&half fall=1 td=$&from
  let at = p2_end - 2n
  meas tran ocm_end find ocm at=$&at
  meas tran out_end find v(outp) at=$&at
  meas tran out_n find v(outn) at=$&at
  let out_end = out_end - out_n
  echo "ocm_$&index = $&ocm_end"
  echo "residue_$&index = $&out_end"
  if abs(ocm_end - vcm) > abs(ocm_worst - vcm)
    let ocm_worst = ocm_end
  end
  let index = index + 1
end
echo "ocm_v = $&ocm_worst"

* average current that each source delivers over the judged conversions;
* a source that receives current counts as zero
let stop_judged = start + judged*period
let total = 0
foreach source vdd vrefp vrefn vcm vbias
  meas tran charge integ i($source) from=$&start to=$&stop_judged
  let delivered = -charge/(stop_judged - start)*1e6
  echo "supply_{$source}_ua = $&delivered"
  if delivered > 0
    let total = total + delivered
  end
end
echo "supply_ua = $&total"

* waveforms of the run for the stage's document (doc/figures/stage_conversion.py)
wrdata conversion.txt v(clk) v(xdut.p1) v(xdut.p1e) v(xdut.la) v(xdut.sw) v(xdut.lbcd) v(xdut.p2) v(xdut.pr) v(outp) v(outn) v(xdut.sump) v(xdut.sumn) v(d2) v(d1) v(d0)
.endc
.end
