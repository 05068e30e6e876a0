Sampling time constant of the stage's input switches on the capacitor array
* Three copies of the array, each sampled on its P side through the stage's
* switches (one transmission gate of one finger a unit, four for the A group)
* from bottom plates that start a full reference step away, at the lowest,
* middle and highest input. The time constant is the time a plate takes to
* come within 1/e of its input. The summing nodes sit at about VCMI, as in P1.

.param edge = 1n
.param start = 10n
.csparam start = {start}
.csparam low = {vrefn}
.csparam middle = {vcm}
.csparam high = {vrefp}

vdd vdd 0 {vdd}
vss vss 0 0
vsum sum 0 1.3
vref bn 0 {vcm}
vp1 p1 0 pwl(0 0 {start} 0 {start + edge} {vdd})
vp1b p1b 0 pwl(0 {vdd} {start} {vdd} {start + edge} 0)

.subckt gate a b on off vdd
xn a on b 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
xp a off b vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
.ends

.subckt sampled in sum bn p1 p1b vdd
xarray sum sum bf ba bb bc bd bn bn bn bn bn 0 mdac_caps
xsf in bf p1 p1b vdd gate
xsa1 in ba p1 p1b vdd gate
xsa2 in ba p1 p1b vdd gate
xsa3 in ba p1 p1b vdd gate
xsa4 in ba p1 p1b vdd gate
xsb in bb p1 p1b vdd gate
xsc in bc p1 p1b vdd gate
xsd in bd p1 p1b vdd gate
.ends

* inputs and the far reference each plate starts from
vlow inlow 0 {vrefn}
vmiddle inmiddle 0 {vcm}
vhigh inhigh 0 {vrefp}
xlow inlow sum bn p1 p1b vdd sampled
xmiddle inmiddle sum bn p1 p1b vdd sampled
xhigh inhigh sum bn p1 p1b vdd sampled
.ic v(xlow.bf)={vrefp} v(xlow.ba)={vrefp} v(xlow.bb)={vrefp} v(xlow.bc)={vrefp} v(xlow.bd)={vrefp}
.ic v(xmiddle.bf)={vrefp} v(xmiddle.ba)={vrefp} v(xmiddle.bb)={vrefp} v(xmiddle.bc)={vrefp} v(xmiddle.bd)={vrefp}
.ic v(xhigh.bf)={vrefn} v(xhigh.ba)={vrefn} v(xhigh.bb)={vrefn} v(xhigh.bc)={vrefn} v(xhigh.bd)={vrefn}

.control
set num_threads=1
tran 0.05n 200n
let worst = 0
foreach level low middle high
  let input = $level
  let far = high
  if input > middle
    let far = low
  end
  let target = input + (far - input)*exp(-1)
  foreach plate bf ba bb bc bd
    if far > input
      meas tran crossing when v(x{$level}.{$plate})=$&target fall=1
    else
      meas tran crossing when v(x{$level}.{$plate})=$&target rise=1
    end
    let tau = (crossing - start)*1e9
    echo "tau_{$plate}_{$level}_ns = $&tau"
    if tau > worst
      let worst = tau
    end
  end
end
echo "tau_ns = $&worst"
.endc
.end
