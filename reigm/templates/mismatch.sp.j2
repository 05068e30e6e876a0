reigm mismatch pairs of {{ model }}, seed {{ seed }}
.lib {{ library }} tt_mm
.option seed={{ seed }}
.temp {{ temperature }}

{% for device in instances %}
{% if sign > 0 %}
i{{ device.name }} 0 {{ device.name }} {{ current }}
{% else %}
i{{ device.name }} {{ device.name }} 0 {{ current }}
{% endif %}
x{{ device.name }} {{ device.name }} {{ device.name }} 0 0 {{ model }} w={{ width }} l={{ device.l }} nf=1 ad={{ junction.ad }} as={{ junction.as }} pd={{ junction.pd }} ps={{ junction.ps }}
{% endfor %}

.control
set num_threads=1
set filetype=binary
op
write {{ raw }}
.endc
.end
