* plain_resistor: resistors with a temperature coefficient in their model
* ----------------------------------------------------------------------------
* Resistors, {{ bias }} V across
* ----------------------------------------------------------------------------
{% for part in parts %}
.model {{ part.name }}  r  tc1={{ part.tc1 }}  tc2={{ part.tc2 }}  tnom={{ part.tnom }}
v{{ part.name }}  n{{ part.name }}  0  {{ bias }}
r{{ part.name }}  n{{ part.name }}  0  {{ part.ohm }}  {{ part.name }}
{% endfor %}

.control
{% for temperature in temperatures %}
{% set step = loop.index0 %}
option temp={{ temperature }}
op
{% for part in parts %}
let r_{{ part.name }}_{{ step }} = {{ bias }} / abs(i(v{{ part.name }}))
print r_{{ part.name }}_{{ step }}
{% endfor %}
{% endfor %}
.endc
.end
