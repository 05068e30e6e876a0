Stage residue: gain in every code bin and settling of the largest residue steps
* Sixteen conversions in one run, two inputs in each of the eight code bins,
* after a first conversion that is not judged.
* The four in the outermost bins sit just inside their edges, and their CLK
* period is stretched so that P2 lasts about 5 us. Up to the time where a
* normal P2 ends they are normal conversions, so their residue there counts
* for the gain, and the residue at the end of the long P2 is the final value
* that settling is judged against.

.param period = {1/fs}
.param long = 5.5u
.param first = 50n
.param move = 300n

* differential inputs, in the order of the conversions
.param vin1 = -0.70 vin2 = -0.55 vin3 = -0.45 vin4 = -0.30
.param vin5 = -0.20 vin6 = -0.05 vin7 = 0.05 vin8 = 0.20
.param vin9 = 0.30 vin10 = 0.45 vin11 = 0.55 vin12 = 0.70
.param vin13 = -0.98 vin14 = -0.80 vin15 = 0.80 vin16 = 0.98

* CLK rising edges; the last four conversions are long
* a first conversion at vin1 lets the stage settle from its operating point
.param t0 = {first}
.param t1 = {t0 + period}
.param t2 = {t1 + period} t3 = {t2 + period} t4 = {t3 + period} t5 = {t4 + period}
.param t6 = {t5 + period} t7 = {t6 + period} t8 = {t7 + period} t9 = {t8 + period}
.param t10 = {t9 + period} t11 = {t10 + period} t12 = {t11 + period} t13 = {t12 + period}
.param t14 = {t13 + long} t15 = {t14 + long} t16 = {t15 + long} t17 = {t16 + long}

.csparam period = {period}
.csparam rail = {vdd}
.csparam vfs = {vfs}
.csparam stop = {t17 + 100n}
.csparam t1 = {t1}
.csparam t2 = {t2}
.csparam t13 = {t13}
.csparam t14 = {t14}
.csparam t15 = {t15}
.csparam t16 = {t16}
.csparam t17 = {t17}
.csparam vin1 = {vin1}
.csparam vin2 = {vin2}
.csparam vin3 = {vin3}
.csparam vin4 = {vin4}
.csparam vin5 = {vin5}
.csparam vin6 = {vin6}
.csparam vin7 = {vin7}
.csparam vin8 = {vin8}
.csparam vin9 = {vin9}
.csparam vin10 = {vin10}
.csparam vin11 = {vin11}
.csparam vin12 = {vin12}
.csparam vin13 = {vin13}
.csparam vin14 = {vin14}
.csparam vin15 = {vin15}
.csparam vin16 = {vin16}

vdd vdd 0 {vdd}
vss vss 0 0
vrefp refp 0 {vrefp}
vrefn refn 0 {vrefn}
vcm vcm 0 {vcm}
vbias bias 0 {vdd}
ibias bias ibias {ibias}

* only the rising edges of CLK count
vclk clk 0 pwl(0 0
+ {t0} 0 {t0 + 2n} {vdd} {t0 + 500n} {vdd} {t0 + 502n} 0
+ {t1} 0 {t1 + 2n} {vdd} {t1 + 500n} {vdd} {t1 + 502n} 0
+ {t2} 0 {t2 + 2n} {vdd} {t2 + 500n} {vdd} {t2 + 502n} 0
+ {t3} 0 {t3 + 2n} {vdd} {t3 + 500n} {vdd} {t3 + 502n} 0
+ {t4} 0 {t4 + 2n} {vdd} {t4 + 500n} {vdd} {t4 + 502n} 0
+ {t5} 0 {t5 + 2n} {vdd} {t5 + 500n} {vdd} {t5 + 502n} 0
+ {t6} 0 {t6 + 2n} {vdd} {t6 + 500n} {vdd} {t6 + 502n} 0
+ {t7} 0 {t7 + 2n} {vdd} {t7 + 500n} {vdd} {t7 + 502n} 0
+ {t8} 0 {t8 + 2n} {vdd} {t8 + 500n} {vdd} {t8 + 502n} 0
+ {t9} 0 {t9 + 2n} {vdd} {t9 + 500n} {vdd} {t9 + 502n} 0
+ {t10} 0 {t10 + 2n} {vdd} {t10 + 500n} {vdd} {t10 + 502n} 0
+ {t11} 0 {t11 + 2n} {vdd} {t11 + 500n} {vdd} {t11 + 502n} 0
+ {t12} 0 {t12 + 2n} {vdd} {t12 + 500n} {vdd} {t12 + 502n} 0
+ {t13} 0 {t13 + 2n} {vdd} {t13 + 500n} {vdd} {t13 + 502n} 0
+ {t14} 0 {t14 + 2n} {vdd} {t14 + 500n} {vdd} {t14 + 502n} 0
+ {t15} 0 {t15 + 2n} {vdd} {t15 + 500n} {vdd} {t15 + 502n} 0
+ {t16} 0 {t16 + 2n} {vdd} {t16 + 500n} {vdd} {t16 + 502n} 0
+ {t17} 0 {t17 + 2n} {vdd})

* each input is held from the P2 before its conversion to the P2 of its own
vin in 0 pwl(0 {vin1}
+ {t2 - move} {vin1} {t2 - move + 10n} {vin2}
+ {t3 - move} {vin2} {t3 - move + 10n} {vin3}
+ {t4 - move} {vin3} {t4 - move + 10n} {vin4}
+ {t5 - move} {vin4} {t5 - move + 10n} {vin5}
+ {t6 - move} {vin5} {t6 - move + 10n} {vin6}
+ {t7 - move} {vin6} {t7 - move + 10n} {vin7}
+ {t8 - move} {vin7} {t8 - move + 10n} {vin8}
+ {t9 - move} {vin8} {t9 - move + 10n} {vin9}
+ {t10 - move} {vin9} {t10 - move + 10n} {vin10}
+ {t11 - move} {vin10} {t11 - move + 10n} {vin11}
+ {t12 - move} {vin11} {t12 - move + 10n} {vin12}
+ {t13 - move} {vin12} {t13 - move + 10n} {vin13}
+ {t14 - move} {vin13} {t14 - move + 10n} {vin14}
+ {t15 - move} {vin14} {t15 - move + 10n} {vin15}
+ {t16 - move} {vin15} {t16 - move + 10n} {vin16})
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

let half = rail/2
let inputs = vector(16)
let inputs[0] = vin1
let inputs[1] = vin2
let inputs[2] = vin3
let inputs[3] = vin4
let inputs[4] = vin5
let inputs[5] = vin6
let inputs[6] = vin7
let inputs[7] = vin8
let inputs[8] = vin9
let inputs[9] = vin10
let inputs[10] = vin11
let inputs[11] = vin12
let inputs[12] = vin13
let inputs[13] = vin14
let inputs[14] = vin15
let inputs[15] = vin16
let edges = vector(5)
let edges[0] = t13
let edges[1] = t14
let edges[2] = t15
let edges[3] = t16
let edges[4] = t17
let residues = vector(16)
let codes = vector(16)

* a normal P2 ends this long after the next CLK edge
meas tran p2_first when v(xdut.p2)=$&half fall=1 td=$&t2
let p2_delay = p2_first - t2

* residue and code just before each P2 ends; a long conversion is read at
* the time its P2 would end if it were normal
let index = 0
while index < 16
  let start = t1 + index*period
  if index >= 12
    let start = edges[index - 12]
  end
  let at = start + period + p2_delay - 2n
  meas tran value find v(outp) at=$&at
  meas tran value_n find v(outn) at=$&at
  let value = value - value_n
  meas tran bit2 find v(d2) at=$&at
  meas tran bit1 find v(d1) at=$&at
  meas tran bit0 find v(d0) at=$&at
  let code = 4*floor(bit2/rail + 0.5) + 2*floor(bit1/rail + 0.5) + floor(bit0/rail + 0.5)
  let residues[index] = value
  let codes[index] = code
  let number = index + 1
  let vin = inputs[index]
  echo "vin_$&number = $&vin"
  echo "code_$&number = $&code"
  echo "residue_$&number = $&value"
  let index = index + 1
end

* slope of each bin from its two conversions; the one furthest from 8 is judged
compose lower values 12 0 2 4 6 8 10 14
let gain_worst = 8
let bin = 0
while bin < 8
  let first_index = lower[bin]
  let second_index = first_index + 1
  let slope = (residues[second_index] - residues[first_index])/(inputs[second_index] - inputs[first_index])
  echo "gain_bin$&bin = $&slope"
  if abs(slope - 8) > abs(gain_worst - 8)
    let gain_worst = slope
  end
  let bin = bin + 1
end
echo "gain = $&gain_worst"

* settling of the four long conversions against their final values, in
* percent of full scale; the signed error of largest magnitude is judged
let settle_worst = 0
let index = 12
while index < 16
  let next = edges[index - 11]
  let from = next - 100n
  meas tran p2_end when v(xdut.p2)=$&half fall=1 td=$&from
  let at = p2_end - 2n
  meas tran final find v(outp) at=$&at
  meas tran final_n find v(outn) at=$&at
  let final = final - final_n
  let error = (residues[index] - final)/vfs*100
  let number = index + 1
  echo "final_$&number = $&final"
  echo "settle_pct_$&number = $&error"
  if abs(error) > abs(settle_worst)
    let settle_worst = error
  end
  let index = index + 1
end
echo "settle_pct = $&settle_worst"
.endc
.end
