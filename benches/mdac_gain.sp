MDAC capacitor array in a flip-around with an ideal amplifier and ideal switches
* Each side samples its input on all of its bottom plates in P1, then Cf
* flips to the output and the Cs bottom plates go to VCM in P2. The gain of
* each side is (Cs + Cf)/Cf with the extracted parasitics.

.param vin_diff = 0.25
.param gain_amp = 1e7

* phases: P1 0 to 490 ns (top plates reset until 480 ns), P2 from 500 ns
vp1 p1 0 pwl(0 3.3 480n 3.3 481n 0)
vp1b p1b 0 pwl(0 3.3 490n 3.3 491n 0)
vp2 p2 0 pwl(0 0 500n 0 501n 3.3)
.model switch sw vt=1.65 vh=0.1 ron=1 roff=1e14

vcm cm 0 {vcm}
vinp inp 0 {vcm + vin_diff/2}
vinn inn 0 {vcm - vin_diff/2}
vss vss 0 0

xdut sump sumn bfp bap bbp bcp bdp bfn ban bbn bcn bdn vss mdac_caps

* Cs bottom plates: input in P1, VCM in P2
bcsp csp 0 v = v(p2) > 1.65 ? v(cm) : v(inp)
bcsn csn 0 v = v(p2) > 1.65 ? v(cm) : v(inn)
vap bap csp 0
vbp bbp csp 0
vcp bcp csp 0
vdp bdp csp 0
van ban csn 0
vbn bbn csn 0
vcn bcn csn 0
vdn bdn csn 0

* Cf: input in P1, output in P2
s1p bfp inp p1b 0 switch
s2p bfp outp p2 0 switch
s1n bfn inn p1b 0 switch
s2n bfn outn p2 0 switch

* top plates held at VCM in P1
s3p sump cm p1 0 switch
s3n sumn cm p1 0 switch

* ideal amplifiers, one per side
eampp outp cm cm sump {gain_amp}
eampn outn cm cm sumn {gain_amp}

* coupling benches: one net driven, the others held, current read at the summing nodes
xcf_p sp_cf sn_cf cf_drive_p 0 0 0 0 0 0 0 0 0 0 mdac_caps
vcf_sp sp_cf 0 0
vcf_sn sn_cf 0 0
vcf_drive_p cf_drive_p 0 dc 0 ac 1
xcf_n sp_cfn sn_cfn 0 0 0 0 0 cf_drive_n 0 0 0 0 0 mdac_caps
vcfn_sp sp_cfn 0 0
vcfn_sn sn_cfn 0 0
vcf_drive_n cf_drive_n 0 dc 0 ac 1
xcross_p sp_x n_side 0 0 0 0 0 n_side n_side n_side n_side n_side 0 mdac_caps
vx_sp sp_x 0 0
vx_n n_side 0 dc 0 ac 1
xcross_n p_side sn_x p_side p_side p_side p_side p_side 0 0 0 0 0 0 mdac_caps
vx_sn sn_x 0 0
vx_p p_side 0 dc 0 ac 1
xunit unit_top unit_bottom sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
vunit_top unit_top 0 0
vunit_bottom unit_bottom 0 dc 0 ac 1

.control
set num_threads=1
tran 1n 1u
meas tran outp_p2 find v(outp) at=990n
meas tran outn_p2 find v(outn) at=990n
meas tran inp_v find v(inp) at=400n
meas tran inn_v find v(inn) at=400n
meas tran cm_v find v(cm) at=400n
let gain_p = (outp_p2 - cm_v)/(inp_v - cm_v)
let gain_n = (outn_p2 - cm_v)/(inn_v - cm_v)
let gain_diff = (outp_p2 - outn_p2)/(inp_v - inn_v)
echo "gain_p = $&gain_p"
echo "gain_n = $&gain_n"
echo "gain_diff = $&gain_diff"

ac lin 1 1meg 1meg
let w = 2*pi*1e6
let c_unit = imag(i(vunit_top))/w
let c_sump_bfp = imag(i(vcf_sp))/w
let c_sumn_bfp = imag(i(vcf_sn))/w
let c_sumn_bfn = imag(i(vcfn_sn))/w
let c_sump_bfn = imag(i(vcfn_sp))/w
let c_sump_nside = imag(i(vx_sp))/w
let c_sumn_pside = imag(i(vx_sn))/w
let cf_extra_p_ff = (c_sump_bfp - 2*c_unit)*1e15
let cf_extra_n_ff = (c_sumn_bfn - 2*c_unit)*1e15
let cross_p_ff = c_sump_nside*1e15
let cross_n_ff = c_sumn_pside*1e15
let cf_p_ff = c_sump_bfp*1e15
let cf_n_ff = c_sumn_bfn*1e15
let half_unit_ff = c_unit*1e15
echo "cf_p_ff = $&cf_p_ff"
echo "cf_n_ff = $&cf_n_ff"
echo "half_unit_ff = $&half_unit_ff"
echo "cf_extra_p_ff = $&cf_extra_p_ff"
echo "cf_extra_n_ff = $&cf_extra_n_ff"
echo "cross_p_ff = $&cross_p_ff"
echo "cross_n_ff = $&cross_n_ff"
.endc
.end
