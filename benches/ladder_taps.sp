Reference ladder tap voltages against the ideal fractions of REFP - REFN

vrefp refp 0 {vrefp}
vrefn refn 0 {vrefn}
vss vss 0 0

xdut refp refn t1 t2 t3 t4 t5 t6 t7 vss ref_ladder

.control
set num_threads=1
op

* expected differences follow the sources, so they track vrefp and vrefn
let span = v(refp) - v(refn)
let t53_err_mv = (v(t5) - v(t3) - span*2/8)*1000
let t62_err_mv = (v(t6) - v(t2) - span*4/8)*1000
let t71_err_mv = (v(t7) - v(t1) - span*6/8)*1000
let t4_err_mv = (v(t4) - (v(refp) + v(refn))/2)*1000
let ladder_ua = -i(vrefp)*1e6
echo "t53_err_mv = $&t53_err_mv"
echo "t62_err_mv = $&t62_err_mv"
echo "t71_err_mv = $&t71_err_mv"
echo "t4_err_mv = $&t4_err_mv"
echo "ladder_ua = $&ladder_ua"
.endc
.end
