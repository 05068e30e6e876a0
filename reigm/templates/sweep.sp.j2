reigm sweep of {{ model }} at {{ corner }}, {{ temperature }} C
.lib {{ library }} {{ corner }}
.temp {{ temperature }}

vgs gate 0 0
vds drain 0 {{ sign * vds[0] }}
{% for vsb in bodies %}
vb{{ loop.index0 }} body{{ loop.index0 }} 0 {{ -sign * vsb }}
{% endfor %}

{% for device in instances %}
v{{ device.name }} drain d{{ device.name }} 0
x{{ device.name }} d{{ device.name }} gate 0 body{{ device.body }} {{ model }} w={{ width }} l={{ device.l }} nf=1 ad={{ junction.ad }} as={{ junction.as }} pd={{ junction.pd }} ps={{ junction.ps }}
{% endfor %}

.save v(gate) v(drain)
{% for device in instances %}
.save i(v{{ device.name }}){% for parameter in parameters %} @m.x{{ device.name }}.m{{ model }}[{{ parameter }}]{% endfor %}

{% endfor %}

.control
set num_threads=1
set filetype=binary
dc vgs {{ sign * vgs[0] }} {{ sign * vgs[1] }} {{ sign * vgs[2] }} vds {{ sign * vds[0] }} {{ sign * vds[1] }} {{ sign * vds[2] }}
write {{ raw }}
.endc
.end
