{% if corner is defined %}
* {{ resistor }} and {{ capacitor }} at {{ process }}, res and cap {{ corner }}
{{ header }}
* ----------------------------------------------------------------------------
* Resistors, {{ bias }} V across
* ----------------------------------------------------------------------------
{% for length in lengths %}
vr{{ loop.index0 }}  r{{ loop.index0 }}  0  {{ bias }}
xr{{ loop.index0 }}  r{{ loop.index0 }}  0  0  {{ resistor }}  l={{ length }}
{% endfor %}

* ----------------------------------------------------------------------------
* Capacitors, square plates
* ----------------------------------------------------------------------------
{% for side in sides %}
vc{{ loop.index0 }}  c{{ loop.index0 }}  0  dc 0  ac 1
xc{{ loop.index0 }}  c{{ loop.index0 }}  0  {{ capacitor }}  w={{ side }}  l={{ side }}
{% endfor %}
.end
{% else %}
* {{ resistor }} and {{ capacitor }} at res and cap {{ corners | join(", ") }}
.control
{% for corner in corners %}
* ----------------------------------------------------------------------------
* {{ corner }}
* ----------------------------------------------------------------------------
source {{ files[corner] }}

* resistance from the DC current
{% for temperature in temperatures %}
{% set step = loop.index0 %}
option temp={{ temperature }}
op
{% for length in lengths %}
let r_{{ corner }}_{{ step }}_{{ loop.index0 }} = {{ bias }} / abs(i(vr{{ loop.index0 }}))
print r_{{ corner }}_{{ step }}_{{ loop.index0 }}
{% endfor %}
{% endfor %}

* one head at the model's tnom, before its coefficient
let h_{{ corner }} = @{{ head }}[resistance]
print h_{{ corner }}

* capacitance from the AC current at {{ frequency }} Hz
option temp={{ temperatures[0] }}
ac lin 1 {{ frequency }} {{ frequency }}
{% for side in sides %}
let c_{{ corner }}_{{ loop.index0 }} = -imag(i(vc{{ loop.index0 }})) / (2 * pi * {{ frequency }})
print c_{{ corner }}_{{ loop.index0 }}
{% endfor %}
remcirc

{% endfor %}
.endc
.end
{% endif %}
