Stage transitions: each of the seven code transitions found by bisection over successive conversions
* four conversions for each transition, after a first one that is not judged

.param period = {1/fs}
.param first = 50n
.param lsb = {vfs/8}
.param range = 64m
.param hold = 1p
.param sharp = 20

* The update window lies where both the schematic (LBCD about 230 ns after
* CLK) and the extracted cells (about 430 ns) hold the code, and the input
* moves just after it, long before the next P1.
.param late = 750n
.param window = 10n
.param edge = 1n
.param move = 10n

* the input leaves transition k for the next after its fourth update
.param turn1 = {first + 4*period + late + window}
.param turn2 = {turn1 + 4*period}
.param turn3 = {turn2 + 4*period}
.param turn4 = {turn3 + 4*period}
.param turn5 = {turn4 + 4*period}
.param turn6 = {turn5 + 4*period}

.csparam period = {period}
.csparam first = {first}
.csparam late = {late}
.csparam after = {late + window + move}
.csparam lsb = {lsb}
.csparam range = {range}
.csparam rail = {vdd}
.csparam stop = {first + 28*period + 800n}

vdd vdd 0 {vdd}
vss vss 0 0
vrefp refp 0 {vrefp}
vrefn refn 0 {vrefn}
vcm vcm 0 {vcm}
vbias bias 0 {vdd}
ibias bias ibias {ibias}

vclk clk 0 pulse(0 {vdd} {first} 2n 2n {period/2 - 2n} {period})

* nominal thresholds, one transition after the other
vbase base 0 pwl(0 {-3*lsb} {turn1} {-3*lsb} {turn1 + move} {-2*lsb}
+ {turn2} {-2*lsb} {turn2 + move} {-lsb} {turn3} {-lsb} {turn3 + move} 0
+ {turn4} 0 {turn4 + move} {lsb} {turn5} {lsb} {turn5 + move} {2*lsb}
+ {turn6} {2*lsb} {turn6 + move} {3*lsb})

* each transition's offset counts while its conversions run
vweight1 weight1 0 pwl(0 1 {turn1} 1 {turn1 + move} 0)
vweight2 weight2 0 pwl(0 0 {turn1} 0 {turn1 + move} 1 {turn2} 1 {turn2 + move} 0)
vweight3 weight3 0 pwl(0 0 {turn2} 0 {turn2 + move} 1 {turn3} 1 {turn3 + move} 0)
vweight4 weight4 0 pwl(0 0 {turn3} 0 {turn3 + move} 1 {turn4} 1 {turn4 + move} 0)
vweight5 weight5 0 pwl(0 0 {turn4} 0 {turn4 + move} 1 {turn5} 1 {turn5 + move} 0)
vweight6 weight6 0 pwl(0 0 {turn5} 0 {turn5 + move} 1 {turn6} 1 {turn6 + move} 0)
vweight7 weight7 0 pwl(0 0 {turn6} 0 {turn6 + move} 1)

* Step sizes of the four updates of a transition, repeated from the first
* judged conversion on. A window's area is its step times window - edge.
vstep step 0 pwl(0 0
+ {late} 0 {late + edge} {range/2} {late + window - edge} {range/2} {late + window} 0
+ {period + late} 0 {period + late + edge} {range/4}
+ {period + late + window - edge} {range/4} {period + late + window} 0
+ {2*period + late} 0 {2*period + late + edge} {range/8}
+ {2*period + late + window - edge} {range/8} {2*period + late + window} 0
+ {3*period + late} 0 {3*period + late + edge} {range/16}
+ {3*period + late + window - edge} {range/16} {3*period + late + window} 0
+ {4*period} 0) r=0 td={first + period}

* The held code's bits are read through switches at VDD/2. A switch puts
* nothing into the matrix on its control, so the loop from the code through
* the offsets back to the input does not join the stage's matrix block.
* Read by B sources instead, the bits slowed every step with KLU by more
* than ten times, and the run did not finish in 30 minutes.
.model high sw vt={vdd/2} vh=0.1 ron=1 roff=1e12
.model low sw vt={-vdd/2} vh=0.1 ron=1 roff=1e12
vone one 0 1
shigh2 one bit2 d2 0 high
slow2 bit2 0 0 d2 low
shigh1 one bit1 d1 0 high
slow1 bit1 0 0 d1 low
shigh0 one bit0 d0 0 high
slow0 bit0 0 0 d0 low
bcode code 0 v = {4*v(bit2) + 2*v(bit1) + v(bit0)}

* Each transition's offset from its nominal threshold is held on its own
* node. A code of k or more moves transition k's down by the step, any other
* code moves it up, so the fourth move leaves it in the middle of an 8 mV
* interval around the real threshold.
coffset1 offset1 0 {hold}
coffset2 offset2 0 {hold}
coffset3 offset3 0 {hold}
coffset4 offset4 0 {hold}
coffset5 offset5 0 {hold}
coffset6 offset6 0 {hold}
coffset7 offset7 0 {hold}
roffset1 offset1 0 1e13
roffset2 offset2 0 1e13
roffset3 offset3 0 1e13
roffset4 offset4 0 1e13
roffset5 offset5 0 1e13
roffset6 offset6 0 1e13
roffset7 offset7 0 1e13
boffset1 0 offset1 i = {-hold/(window - edge)*v(step)*v(weight1)*tanh(sharp*(v(code) - 0.5))}
boffset2 0 offset2 i = {-hold/(window - edge)*v(step)*v(weight2)*tanh(sharp*(v(code) - 1.5))}
boffset3 0 offset3 i = {-hold/(window - edge)*v(step)*v(weight3)*tanh(sharp*(v(code) - 2.5))}
boffset4 0 offset4 i = {-hold/(window - edge)*v(step)*v(weight4)*tanh(sharp*(v(code) - 3.5))}
boffset5 0 offset5 i = {-hold/(window - edge)*v(step)*v(weight5)*tanh(sharp*(v(code) - 4.5))}
boffset6 0 offset6 i = {-hold/(window - edge)*v(step)*v(weight6)*tanh(sharp*(v(code) - 5.5))}
boffset7 0 offset7 i = {-hold/(window - edge)*v(step)*v(weight7)*tanh(sharp*(v(code) - 6.5))}

bin in 0 v = {v(base) + v(offset1)*v(weight1) + v(offset2)*v(weight2) + v(offset3)*v(weight3)
+ + v(offset4)*v(weight4) + v(offset5)*v(weight5) + v(offset6)*v(weight6) + v(offset7)*v(weight7)}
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
tran 1n $&stop 0 2n

* A failed measure keeps the vector's last value, so each is first set to
* a value it can't take and checked after.
let unread = 1e9
let missing = 0
let outside = 0

* input and held code of every conversion just before its update window,
* the first one (0) not judged
let half = rail/2
let index = 0
while index < 29
  let start = first + index*period
  let at = start + late - 5n
  let moved = start + after
  let vin = unread
  let bit2 = unread
  let bit1 = unread
  let bit0 = unread
  let p2_update = unread
  let p2_moved = unread
  meas tran vin find v(in) at=$&at
  meas tran bit2 find v(d2) at=$&at
  meas tran bit1 find v(d1) at=$&at
  meas tran bit0 find v(d0) at=$&at
  meas tran p2_update find v(xdut.p2) at=$&at
  meas tran p2_moved find v(xdut.p2) at=$&moved
  if vin + bit2 + bit1 + bit0 + p2_update + p2_moved > unread/2
    let missing = missing + 1
  else
    let code = 4*floor(bit2/rail + 0.5) + 2*floor(bit1/rail + 0.5) + floor(bit0/rail + 0.5)
    echo "vin_$&index = $&vin"
    echo "code_$&index = $&code"

    * The update and the move of the input must both fall in P2, where the
    * code is held and the input is not sampled.
    if p2_update < half
      let outside = outside + 1
    end
    if p2_moved < half
      let outside = outside + 1
    end
  end
  let index = index + 1
end

* Offsets once every transition is done. Four updates the same way end at
* 60 mV, so the transition lies beyond the range and is given as its bound.
set deciders = ( xcmpd xcmpc xcmpb xcmpa xcmpb xcmpc xcmpd )
let range_mv = range*1000
let at = stop - 10n
let worst = 0
foreach k 1 2 3 4 5 6 7
  let offset = unread
  meas tran offset find v(offset$k) at=$&at
  if offset > unread/2
    let missing = missing + 1
  else
    let offset_mv = offset*1000
    if abs(offset_mv) > range_mv - 6
      let offset_mv = offset_mv/abs(offset_mv)*range_mv
    end
    let nominal = ($k - 4)*lsb
    echo "transition $k at $&nominal V, comparator $deciders[$k]"
    echo "transition_{$k}_mv = $&offset_mv"
    if abs(offset_mv) > abs(worst)
      let worst = offset_mv
    end
  end
end

if missing > 0
  echo "$&missing conversions or offsets could not be read, so the transitions are not judged"
else
  if outside > 0
    echo "$&outside updates or input moves fell outside P2, so the transitions are not judged"
  else
    let worst_lsb = worst/(lsb*1000)
    echo "threshold_mv = $&worst"
    echo "transition_lsb = $&worst_lsb"
  end
end
.endc
.end
