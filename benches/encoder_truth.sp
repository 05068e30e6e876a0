Encoder truth table: D2 D1 D0 for all 16 patterns of A B C D against 4A + ones(B, C, D)

.param hold = 50n
.csparam slot = {hold}
.csparam rail = {vdd}

vdd vdd 0 {vdd}
vss vss 0 0

* A B C D count up from 0000, each pattern held for one slot of 50 ns, D the lowest bit
va a 0 pulse(0 {vdd} {8*hold} 2n 2n {8*hold - 2e-9} {16*hold})
vb b 0 pulse(0 {vdd} {4*hold} 2n 2n {4*hold - 2e-9} {8*hold})
vc c 0 pulse(0 {vdd} {2*hold} 2n 2n {2*hold - 2e-9} {4*hold})
vd d 0 pulse(0 {vdd} {hold} 2n 2n {hold - 2e-9} {2*hold})

xdut vdd vss a b c d d2 d1 d0 encoder

cd2 d2 0 5f
cd1 d1 0 5f
cd0 d0 0 5f

.control
set num_threads=1
let stop = 16*slot
tran 0.1n $&stop 0 0.5n

let mismatches = 0
let k = 0
while k < 16
  let a = floor(k/8)
  let b = floor((k - 8*a)/4)
  let c = floor((k - 8*a - 4*b)/2)
  let d = k - 8*a - 4*b - 2*c
  let expected = 4*a + b + c + d

  * read 1 ns before the next pattern's edges
  let at_end = (k + 1)*slot - 1e-9
  meas tran d2_v find v(d2) at=$&at_end
  meas tran d1_v find v(d1) at=$&at_end
  meas tran d0_v find v(d0) at=$&at_end
  let code = 4*(d2_v gt rail/2) + 2*(d1_v gt rail/2) + (d0_v gt rail/2)

  * An output short of the outer 10% of the supply counts as wrong too, so a
  * slow or fighting output can't pass on the threshold alone.
  let wrong = code ne expected
  let wrong = wrong + (abs(d2_v - rail/2) lt 0.4*rail)
  let wrong = wrong + (abs(d1_v - rail/2) lt 0.4*rail)
  let wrong = wrong + (abs(d0_v - rail/2) lt 0.4*rail)
  let mismatches = mismatches + (wrong gt 0)

  echo "code_$&a$&b$&c$&d = $&code"
  let k = k + 1
end
echo "mismatches = $&mismatches"
.endc
.end
