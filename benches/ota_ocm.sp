OTA with its switched-capacitor CMFB in a flip-around loop at 1 MS/s
* P1: Cs and Cf sample VCM, the summing nodes are reset to VCMI and the outputs
* are shorted until 545 ns. P2: Cf flips to the output and Cs goes back to VCM,
* so the residue is zero and only the common mode moves. The OTA's own P1 and P2
* refresh and switch its CMFB capacitors. The switches here are ideal.

.param cs = 875f
.param cf = 125f
.param period = {1/fs}

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
ibias vdd ibias {ibias}

* phases of one conversion, repeated
vp1 p1 0 pulse(0 {vdd} 5n 1n 1n 489n {period})
vp1e p1e 0 pulse(0 {vdd} 5n 1n 1n 484n {period})
vpr pr 0 pulse(0 {vdd} 5n 1n 1n 539n {period})
vp2 p2 0 pulse(0 {vdd} 550n 1n 1n 444n {period})
.model switch sw vt={vdd/2} vh=0.1 ron=100 roff=1e13

* flip-around network of each side: sump feeds INP and holds the Cf of OUTN
csp sump bsp {cs}
cfp sump bfp {cf}
csn sumn bsn {cs}
cfn sumn bfn {cf}
s1sp bsp vcm p1 0 switch
s2sp bsp vcm p2 0 switch
s1fp bfp vcm p1 0 switch
s2fp bfp outn p2 0 switch
s1sn bsn vcm p1 0 switch
s2sn bsn vcm p2 0 switch
s1fn bfn vcm p1 0 switch
s2fn bfn outp p2 0 switch
srp sump vcmi p1e 0 switch
srn sumn vcmi p1e 0 switch
sro outp outn pr 0 switch

cla outp 0 {cload}
clb outn 0 {cload}

xdut vdd vss ibias sump sumn p1 p2 vcm cmfb vcmi outp outn ota

* The CMFB node has no DC path but leakage, so it and the outputs start near
* their settled values. Each P2 then halves what is left of the error. The
* 10 ns step limit keeps a run near 6 s; against 0.5 ns it moved ocm_v by 0.4 mV.
.ic v(cmfb)=0.97 v(outp)={vcm} v(outn)={vcm}

.control
set num_threads=1
tran 5n 10u 0 10n
let ocm = (v(outp) + v(outn))/2
meas tran ocm_last find ocm at=9.99u
meas tran ocm_before find ocm at=8.99u
let ocm_v = ocm_last
let ocm_drift_mv = (ocm_last - ocm_before)*1000
echo "ocm_v = $&ocm_v"
echo "ocm_drift_mv = $&ocm_drift_mv"
meas tran cmfb_v find v(cmfb) at=9.99u
meas tran vbref_v find v(xdut.vbref) at=9.99u
meas tran tail_v find v(xdut.tail) at=9.99u
meas tran rtail_v find v(xdut.rtail) at=9.99u
meas tran supply_avg avg i(vdd) from=9u to=10u
let supply_ua = -supply_avg*1e6
echo "supply_ua = $&supply_ua"
.endc
.end
