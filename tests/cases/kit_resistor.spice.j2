* kit_resistor: {{ resistor }} of several lengths at several temperatures
{{ header }}
* ----------------------------------------------------------------------------
* Resistors, {{ bias }} V across
* ----------------------------------------------------------------------------
{% for length in lengths %}
vr{{ loop.index0 }}  r{{ loop.index0 }}  0  {{ bias }}
xr{{ loop.index0 }}  r{{ loop.index0 }}  0  0  {{ resistor }}  l={{ length }}
{% endfor %}

.control
{% for temperature in temperatures %}
{% set step = loop.index0 %}
option temp={{ temperature }}
op
{% for length in lengths %}
let r_{{ step }}_{{ loop.index0 }} = {{ bias }} / abs(i(vr{{ loop.index0 }}))
print r_{{ step }}_{{ loop.index0 }}
{% endfor %}
{% endfor %}
.endc
.end
