* extracted_bias: drain current of every bias finger of the extracted sh_ota

* ----------------------------------------------------------------------------
* Balanced halves
* ----------------------------------------------------------------------------
* Both inputs sit at vr and eout holds out at the voltage of o1, as in the
* operating testbench of sh_ota.
vdd   vdd  0     {vdd}
vr    vr   0     {{ reference }}
xdut  vdd  0     vr  vr  out  {{ cell }}
eout  out  0     xdut.o1  0  1

.control
set num_threads=1
op

* ----------------------------------------------------------------------------
* Fingers
* ----------------------------------------------------------------------------
{% for probe in probes %}
let current = 1e6 * @m.xdut.{{ probe.name }}.m{{ probe.model }}[id]
echo "id_ua_{{ probe.name }} = $&current"
{% endfor %}
.endc

.end
