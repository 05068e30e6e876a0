Gate charge of each clock phase of the stage, comparators, OTA and the stage's own switches
* Each phase net has its own ideal source. One conversion is walked through
* with every edge 20 ns from the next, so each edge is seen alone with the
* other phases held where the conversion has them at that point. The charge
* a source delivers over 10 ns from the start of its 2 ns edge, over vdd, is
* the load that the clock generator must drive. The nets between the cells
* have no wiring capacitance here, since none is drawn yet.

.param edge = 2n
.param window = 10n

vdd vdd 0 {vdd}
vss vss 0 0
vrefp refp 0 {vrefp}
vrefn refn 0 {vrefn}
vcm vcm 0 {vcm}
vinp inp 0 {vcm}
vinn inn 0 {vcm}

* taps at the ladder values
vt1 t1 0 {vrefn + (vrefp - vrefn)*1/8}
vt2 t2 0 {vrefn + (vrefp - vrefn)*2/8}
vt3 t3 0 {vrefn + (vrefp - vrefn)*3/8}
vt4 t4 0 {vrefn + (vrefp - vrefn)*4/8}
vt5 t5 0 {vrefn + (vrefp - vrefn)*5/8}
vt6 t6 0 {vrefn + (vrefp - vrefn)*6/8}
vt7 t7 0 {vrefn + (vrefp - vrefn)*7/8}

* VBN from an IBIAS diode, two fingers of L = 4 um
vbias bias 0 {vdd}
ibias_cmp bias vbn {ibias}
xbias1 vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1
xbias2 vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1
ibias_ota vdd ibias {ibias}

* held decisions: A high, B, C and D low
vsel_a deca 0 {vdd}
vsel_b decb 0 0
vsel_c decc 0 0
vsel_d decd 0 0
vsel_ab decab 0 0
vsel_bb decbb 0 {vdd}
vsel_cb deccb 0 {vdd}
vsel_db decdb 0 {vdd}

* edge times of one conversion, starting inside P1
.param p1e_fall = 20n p1e_rise = 400n
.param p1_fall = 40n p1_rise = 420n
.param p1b_rise = 60n p1b_fall = 440n
.param la_rise = 80n la_fall = 380n
.param sw_rise = 100n sw_fall = 360n
.param lbcd_rise = 130n lbcd_fall = 340n
.param pr_fall = 150n pr_rise = 460n
.param prb_rise = 170n prb_fall = 480n
.param p2_rise = 190n p2_fall = 300n
.param p2b_fall = 210n p2b_rise = 320n

* phases
vp1e p1e 0 pwl(0 {vdd} {p1e_fall} {vdd} {p1e_fall + edge} 0 {p1e_rise} 0 {p1e_rise + edge} {vdd})
vp1 p1 0 pwl(0 {vdd} {p1_fall} {vdd} {p1_fall + edge} 0 {p1_rise} 0 {p1_rise + edge} {vdd})
vp1b p1b 0 pwl(0 0 {p1b_rise} 0 {p1b_rise + edge} {vdd} {p1b_fall} {vdd} {p1b_fall + edge} 0)
vla la 0 pwl(0 0 {la_rise} 0 {la_rise + edge} {vdd} {la_fall} {vdd} {la_fall + edge} 0)
vsw sw 0 pwl(0 0 {sw_rise} 0 {sw_rise + edge} {vdd} {sw_fall} {vdd} {sw_fall + edge} 0)
vlbcd lbcd 0 pwl(0 0 {lbcd_rise} 0 {lbcd_rise + edge} {vdd} {lbcd_fall} {vdd} {lbcd_fall + edge} 0)
vpr pr 0 pwl(0 {vdd} {pr_fall} {vdd} {pr_fall + edge} 0 {pr_rise} 0 {pr_rise + edge} {vdd})
vprb prb 0 pwl(0 0 {prb_rise} 0 {prb_rise + edge} {vdd} {prb_fall} {vdd} {prb_fall + edge} 0)
vp2 p2 0 pwl(0 0 {p2_rise} 0 {p2_rise + edge} {vdd} {p2_fall} {vdd} {p2_fall + edge} 0)
vp2b p2b 0 pwl(0 {vdd} {p2b_fall} {vdd} {p2b_fall + edge} 0 {p2b_rise} 0 {p2b_rise + edge} {vdd})

* comparators, A's SW on P1B
xa vdd vss vbn inp inn t4 t4 vdd p1 p1e p1b la outa outba comparator
xb vdd vss vbn inp inn t5 t3 deca p1 p1e sw lbcd outb outbb comparator
xc vdd vss vbn inp inn t6 t2 deca p1 p1e sw lbcd outc outbc comparator
xd vdd vss vbn inp inn t7 t1 deca p1 p1e sw lbcd outd outbd comparator

* amplifier and array, Cf of each side flips to the opposite output
xota vdd vss ibias sump sumn p1 p2 vcm cmfb vcmi outp outn ota
xarray sump sumn bfp bap bbp bcp bdp bfn ban bbn bcn bdn vss mdac_caps
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* input sampling, one finger a unit
xsfp_n inp p1 bfp vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xsfp_p inp p1b bfp vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xsap_n1 inp p1 bap vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xsap_n2 inp p1 bap vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xsap_n3 inp p1 bap vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xsap_n4 inp p1 bap vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xsap_p1 inp p1b bap vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xsap_p2 inp p1b bap vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xsap_p3 inp p1b bap vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xsap_p4 inp p1b bap vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xsbp_n inp p1 bbp vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xsbp_p inp p1b bbp vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xscp_n inp p1 bcp vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xscp_p inp p1b bcp vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xsdp_n inp p1 bdp vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xsdp_p inp p1b bdp vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xsfn_n inn p1 bfn vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xsfn_p inn p1b bfn vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xsan_n1 inn p1 ban vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xsan_n2 inn p1 ban vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xsan_n3 inn p1 ban vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xsan_n4 inn p1 ban vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xsan_p1 inn p1b ban vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xsan_p2 inn p1b ban vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xsan_p3 inn p1b ban vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xsan_p4 inn p1b ban vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xsbn_n inn p1 bbn vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xsbn_p inn p1b bbn vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xscn_n inn p1 bcn vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xscn_p inn p1b bcn vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xsdn_n inn p1 bdn vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xsdn_p inn p1b bdn vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5

* summing-node reset, one finger of 0.42 um
xrp sump p1e vcmi vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
xrn sumn p1e vcmi vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5

* feedback flip
xfp_n bfp p2 outn vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xfp_p bfp p2b outn vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xfn_n bfn p2 outp vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xfn_p bfn p2b outp vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5

* output reset
xo_n outp pr outn vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xo_p outp prb outn vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5

* DAC drivers, P2 AND the held decision of each group and side
.subckt and2 vdd vss a b y
xpa x a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xpb x b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xna x a mid vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xnb mid b vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xpy y x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xny y x vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
.ends
xdap vdd vss p2 deca dap and2
xdbp vdd vss p2 decb dbp and2
xdcp vdd vss p2 decc dcp and2
xddp vdd vss p2 decd ddp and2
xdan vdd vss p2 decab dan and2
xdbn vdd vss p2 decbb dbn and2
xdcn vdd vss p2 deccb dcn and2
xddn vdd vss p2 decdb ddn and2

* DAC switches, ideal because no phase drives them
.model dacswitch sw vt={vdd/2} vh=0.1 ron=1k roff=1e12
sap_refp bap refp dap 0 dacswitch
sap_refn bap refn dan 0 dacswitch
san_refp ban refp dan 0 dacswitch
san_refn ban refn dap 0 dacswitch
sbp_refp bbp refp dbp 0 dacswitch
sbp_refn bbp refn dbn 0 dacswitch
sbn_refp bbn refp dbn 0 dacswitch
sbn_refn bbn refn dbp 0 dacswitch
scp_refp bcp refp dcp 0 dacswitch
scp_refn bcp refn dcn 0 dacswitch
scn_refp bcn refp dcn 0 dacswitch
scn_refn bcn refn dcp 0 dacswitch
sdp_refp bdp refp ddp 0 dacswitch
sdp_refn bdp refn ddn 0 dacswitch
sdn_refp bdn refp ddn 0 dacswitch
sdn_refn bdn refn ddp 0 dacswitch

* charge delivered over each edge, in fC on 1 fF
.subckt charge q
cq q 0 1f
rq q 0 1e14
.ends
bq_p1e_rise 0 q_p1e_rise i = time > {p1e_rise - 1n} && time < {p1e_rise + window} ? -i(vp1e) : 0
xq_p1e_rise q_p1e_rise charge
bq_p1e_fall 0 q_p1e_fall i = time > {p1e_fall - 1n} && time < {p1e_fall + window} ? i(vp1e) : 0
xq_p1e_fall q_p1e_fall charge
bq_p1_rise 0 q_p1_rise i = time > {p1_rise - 1n} && time < {p1_rise + window} ? -i(vp1) : 0
xq_p1_rise q_p1_rise charge
bq_p1_fall 0 q_p1_fall i = time > {p1_fall - 1n} && time < {p1_fall + window} ? i(vp1) : 0
xq_p1_fall q_p1_fall charge
bq_p1b_rise 0 q_p1b_rise i = time > {p1b_rise - 1n} && time < {p1b_rise + window} ? -i(vp1b) : 0
xq_p1b_rise q_p1b_rise charge
bq_p1b_fall 0 q_p1b_fall i = time > {p1b_fall - 1n} && time < {p1b_fall + window} ? i(vp1b) : 0
xq_p1b_fall q_p1b_fall charge
bq_la_rise 0 q_la_rise i = time > {la_rise - 1n} && time < {la_rise + window} ? -i(vla) : 0
xq_la_rise q_la_rise charge
bq_la_fall 0 q_la_fall i = time > {la_fall - 1n} && time < {la_fall + window} ? i(vla) : 0
xq_la_fall q_la_fall charge
bq_sw_rise 0 q_sw_rise i = time > {sw_rise - 1n} && time < {sw_rise + window} ? -i(vsw) : 0
xq_sw_rise q_sw_rise charge
bq_sw_fall 0 q_sw_fall i = time > {sw_fall - 1n} && time < {sw_fall + window} ? i(vsw) : 0
xq_sw_fall q_sw_fall charge
bq_lbcd_rise 0 q_lbcd_rise i = time > {lbcd_rise - 1n} && time < {lbcd_rise + window} ? -i(vlbcd) : 0
xq_lbcd_rise q_lbcd_rise charge
bq_lbcd_fall 0 q_lbcd_fall i = time > {lbcd_fall - 1n} && time < {lbcd_fall + window} ? i(vlbcd) : 0
xq_lbcd_fall q_lbcd_fall charge
bq_pr_rise 0 q_pr_rise i = time > {pr_rise - 1n} && time < {pr_rise + window} ? -i(vpr) : 0
xq_pr_rise q_pr_rise charge
bq_pr_fall 0 q_pr_fall i = time > {pr_fall - 1n} && time < {pr_fall + window} ? i(vpr) : 0
xq_pr_fall q_pr_fall charge
bq_prb_rise 0 q_prb_rise i = time > {prb_rise - 1n} && time < {prb_rise + window} ? -i(vprb) : 0
xq_prb_rise q_prb_rise charge
bq_prb_fall 0 q_prb_fall i = time > {prb_fall - 1n} && time < {prb_fall + window} ? i(vprb) : 0
xq_prb_fall q_prb_fall charge
bq_p2_rise 0 q_p2_rise i = time > {p2_rise - 1n} && time < {p2_rise + window} ? -i(vp2) : 0
xq_p2_rise q_p2_rise charge
bq_p2_fall 0 q_p2_fall i = time > {p2_fall - 1n} && time < {p2_fall + window} ? i(vp2) : 0
xq_p2_fall q_p2_fall charge
bq_p2b_rise 0 q_p2b_rise i = time > {p2b_rise - 1n} && time < {p2b_rise + window} ? -i(vp2b) : 0
xq_p2b_rise q_p2b_rise charge
bq_p2b_fall 0 q_p2b_fall i = time > {p2b_fall - 1n} && time < {p2b_fall + window} ? i(vp2b) : 0
xq_p2b_fall q_p2b_fall charge

* The CMFB node has no DC path but leakage, so it starts near its settled value.
.ic v(cmfb)=0.97

.control
set num_threads=1
tran 1n 500n
let last = length(time) - 1
let rail = v(vdd)[last]
foreach phase p1 p1b p1e pr prb la sw lbcd p2 p2b
  let c_rise = v(q_{$phase}_rise)[last]/rail
  let c_fall = v(q_{$phase}_fall)[last]/rail
  let c_larger = c_rise
  if c_fall > c_rise
    let c_larger = c_fall
  end
  echo "c_{$phase}_rise_ff = $&c_rise"
  echo "c_{$phase}_fall_ff = $&c_fall"
  echo "c_{$phase}_ff = $&c_larger"
end
.endc
.end
