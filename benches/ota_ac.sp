OTA open loop and amplify-phase loop gain, with a continuous-time CMFB
* The B source closes the common-mode loop in its steady state, as the SC CMFB
* does in P2. Each output carries the next stage's load and the flip-around
* network (Cf in series with Cs) of the stage; beta uses the OTA's own input
* capacitance, measured at 1 MHz.

.param cs = 875f
.param cf = 125f
.csparam csample = {cs}
.csparam cfeedback = {cf}

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
ibias vdd ibias {ibias}
vp1 p1 0 0
vp2 p2 0 {vdd}

vinp inp vcmi dc 0 ac 0.5
vinn inn vcmi dc 0 ac -0.5

bcmfb cmfb 0 v = v(xdut.vbref) + (v(outp) + v(outn))/2 - v(vcm)

cla outp 0 {cload}
clb outn 0 {cload}
cfa outp suma {cf}
cfb outn sumb {cf}
csa suma 0 {cs}
csb sumb 0 {cs}
rsa suma 0 1e12
rsb sumb 0 1e12

* differential short of the outputs for the short-circuit current, open at first
vshort outp short 0
cshort short outn 1e-21

xdut vdd vss ibias inp inn p1 p2 vcm cmfb vcmi outp outn ota

.control
set num_threads=1
op
let supply_ua = -i(vdd)*1e6
let tail_v = v(xdut.tail)
let vcmi_v = v(vcmi)
let vbref_v = v(xdut.vbref)
let ocm_ct_v = (v(outp) + v(outn))/2
echo "supply_ua = $&supply_ua"
echo "tail_v = $&tail_v"
echo "vcmi_v = $&vcmi_v"
echo "vbref_v = $&vbref_v"
echo "ocm_ct_v = $&ocm_ct_v"

ac dec 50 1 10G
let a = (v(outp) - v(outn))/(v(inp) - v(inn))
let adb = db(a)
let phase = 180*cph(a)/pi
* the input source carries 0.5 V of the 1 V differential drive
let cin = abs(imag(i(vinp)))/(2*pi*frequency*0.5)
meas ac dc_gain_db find adb at=1
let amag = mag(a)
let corner_db = adb - adb + dc_gain_db - 3.0103
meas ac f3db_hz when adb=corner_db fall=1
let product_at = 100*f3db_hz
meas ac a_product find amag at=$&product_at
let gbw_mhz = a_product*product_at/1e6
echo "gbw_mhz = $&gbw_mhz"
meas ac cin_f find cin at=1e6
let beta = cfeedback/(csample + cfeedback + cin_f)
let loopgain = beta*mag(a)
meas ac crossover_hz when loopgain=1 fall=1
meas ac phase_c find phase at=crossover_hz
let pm_deg = 180 + phase_c
echo "pm_deg = $&pm_deg"
let cin_ff = cin_f*1e15
echo "cin_ff = $&cin_ff"

* with the outputs shorted, each half's Norton current is gm1 times 0.5 V
alter cshort = 1
ac lin 1 1k 1k
let gm1_us = 2*mag(i(vshort))*1e6
echo "gm1_us = $&gm1_us"
.endc
.end
