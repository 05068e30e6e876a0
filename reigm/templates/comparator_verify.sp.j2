reigm verify of {{ cell }}: {{ mode }} at {{ corner }}, {{ temperature }} C, VDD = {{ vdd }} V
.lib {{ library }} {{ section }}
.temp {{ temperature }}
{% if seed is not none %}
.option seed={{ seed }}
{% endif %}
.include {{ netlist }}

vdd vdd 0 {{ vdd }}
vss vss 0 0
vcm vcm 0 {{ vcm }}
* VBN from an IBIAS diode like the one in the stage, fed from its own supply
vbias bias 0 {{ vdd }}
ibias bias vbn {{ ibias }}
{% for k in range(bias_fingers) %}
xbias{{ k }} vbn vbn 0 0 {{ nmos }} w={{ finger }} l={{ bias_length }} nf=1
{% endfor %}
* differential input around the common mode, both taps on it as for comparator A
{% if mode == "decision" %}
* {{ span * 1e3 }} mV below the trip point ({{ center * 1e3 }} mV) in the first
* conversion sets OUT low, {{ input * 1e3 }} mV above it in the second sets it high
vdiff vd 0 pwl(0 {{ '%.6g' % (center - span) }} {{ period + 1 }}n {{ '%.6g' % (center - span) }} {{ period + 1.1 }}n {{ '%.6g' % (center + input) }})
{% elif mode == "offset" and conversions == 2 %}
* the first conversion decides {{ span * 1e3 }} mV below the second's input, as in the decision run
vdiff vd vfirst dc 0
vbefore vfirst 0 pwl(0 -{{ span }} {{ period + 1 }}n -{{ span }} {{ period + 1.1 }}n 0)
{% else %}
vdiff vd 0 dc 0
{% endif %}
binp inp 0 v={{ vcm }}+v(vd)/2
binn inn 0 v={{ vcm }}-v(vd)/2
{% if mode == "ac" %}
* SW on and P1E off: the plates pass the taps, which carry the signal, to the
* preamplifier's gates, and the output short is open as in a decision
vinac inac 0 dc 0 ac 1
eth th vcm inac 0 0.5
etl tl vcm inac 0 -0.5
{% else %}
vth th 0 {{ vcm }}
vtl tl 0 {{ vcm }}
{% endif %}
vsel sel 0 {{ vdd }}
{% if mode == "ac" %}
vp1 p1 0 0
vp1e p1e 0 0
vsw sw 0 {{ vdd }}
vst strobe 0 0
* each floating top plate held at its own output's level for the operating point,
* as the offset storage leaves it, and open above a few hundred Hz
rgp xdut.gp xdut.pa 1e10
rgn xdut.gn xdut.pb 1e10
{% else %}
* phases of one conversion every {{ period }} ns: P1E falls, then P1, then the
* plates go to the taps, and the strobe comes {{ delay }} ns later
vp1 p1 0 pulse({{ vdd }} 0 {{ p1 }}n 0.2n 0.2n {{ period - p1 - 1 }}n {{ period }}n)
vp1e p1e 0 pulse({{ vdd }} 0 {{ p1e }}n 0.2n 0.2n {{ period - p1e - 1 }}n {{ period }}n)
vsw sw 0 pulse(0 {{ vdd }} {{ sw }}n 0.2n 0.2n {{ period - sw - 2 }}n {{ period }}n)
vst strobe 0 pulse(0 {{ vdd }} {{ strobe }}n 0.2n 0.2n {{ period - strobe - 2 }}n {{ period }}n)
{% endif %}

xdut vdd vss vbn inp inn th tl sel p1 p1e sw strobe out outb {{ cell }}

.control
set num_threads=1
set numdgt=10
{% if mode == "ac" %}
op
let tail = v(xdut.tail)
let preamp_out = v(xdut.pa)
let tail_current = {{ tail_fingers }}*@m.xdut.{{ tail }}.m{{ nmos }}[id]
print tail preamp_out tail_current
ac dec 40 1k 10G
let gate = v(xdut.gp) - v(xdut.gn)
let output = v(xdut.pa) - v(xdut.pb)
let preamp = mag(output/gate)
let divider = mag(gate/(v(th) - v(tl)))
meas ac preamp_gain find preamp at=1e6
meas ac divider_gain find divider at=1e6
let corner_level = preamp_gain/sqrt(2)
meas ac preamp_corner when preamp=corner_level fall=1
let preamp_tau = 1/(2*pi*preamp_corner)
print preamp_gain divider_gain preamp_tau
{% elif mode == "decision" %}
tran 0.05n {{ 2 * period }}n 0 0.1n
meas tran strobe_edge when v(strobe)={{ vdd / 2 }} rise=1 td={{ period }}n
meas tran out_edge when v(out)={{ vdd / 2 }} rise=1 td={{ period }}n
let decision_time = out_edge - strobe_edge
{% if tail %}
meas tran supply_charge integ i(vdd) from={{ period }}n to={{ 2 * period }}n
let conversion_charge = -supply_charge - {{ tail_fingers }}*@m.xdut.{{ tail }}.m{{ nmos }}[id]*{{ period }}e-9
print decision_time conversion_charge
{% else %}
print decision_time
{% endif %}
{% else %}
let low = -{{ span }}
let high = {{ span }}
let k = 0
while k < {{ steps }}
  let middle = (low + high)/2
  alter vdiff dc = $&middle
  tran 0.1n {{ finish }}n 0 0.2n
  meas tran decided find v(out) at={{ finish - 1 }}n
  if decided > {{ vdd / 2 }}
    let high = middle
  else
    let low = middle
  end
  let k = k + 1
end
let offset_mv = (low + high)/2*1000
let span_mv = {{ span }}*1000
print offset_mv span_mv
{% endif %}
.endc
.end
