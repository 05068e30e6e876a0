reigm verify of {{ cell }} at {{ corner }}, {{ temperature }} C, VDD = {{ vdd }} V
.lib {{ library }} {{ corner }}
.temp {{ temperature }}
.include {{ netlist }}

vdd vdd 0 {{ vdd }}
vss vss 0 0
vcm vcm 0 {{ vcm }}
ibias vdd ibias {{ ibias }}
vp1 p1 0 0
vp2 p2 0 {{ vdd }}

* differential input around the OTA's own VCMI
vinp inp vcmi dc 0 ac 0.5
vinn inn vcmi dc 0 ac -0.5

* continuous-time equivalent of the SC CMFB in its steady state
bcmfb cmfb 0 v = v(xdut.vbref) + (v(outp) + v(outn))/2 - v(vcm)

* load and feedback network of each side, without the input connection
cla outp 0 {{ cl }}
clb outn 0 {{ cl }}
cfa outp suma {{ cf }}
cfb outn sumb {{ cf }}
csa suma 0 {{ cs }}
csb sumb 0 {{ cs }}
rsa suma 0 1e12
rsb sumb 0 1e12

xdut vdd vss ibias inp inn p1 p2 vcm cmfb vcmi outp outn {{ cell }}

.control
set num_threads=1
set numdgt=10
set filetype=binary
op
let gm1 = {{ fingers }}*@m.xdut.x{{ input }}.m{{ nmos }}[gm]
let id1 = {{ fingers }}*@m.xdut.x{{ input }}.m{{ nmos }}[id]
let supply = -i(vdd)
let tail = v(xdut.tail)
let vcmi_v = v(vcmi)
let vbref = v(xdut.vbref)
let ocm = (v(outp) + v(outn))/2
let xa = v(xdut.xa)
let ya = v(xdut.ya)
let vcn = v(xdut.vcn)
let vcp = v(xdut.vcp)
print gm1 id1 supply tail vcmi_v vbref ocm xa ya vcn vcp
ac dec 50 1 10G
write {{ raw }} v(outp) v(outn) v(inp) v(inn)
.endc
.end
