* bias_startup: tail current after supply ramps from 0 V with nodes discharged

* ----------------------------------------------------------------------------
* One copy a ramp
* ----------------------------------------------------------------------------
* vr follows the supply up to the reset level, and eout holds out at o1.
{% for ramp in ramps %}
vdd{{ ramp }}   vdd{{ ramp }}  0  pwl(0 0 {{ ramp }}u {vdd})
er{{ ramp }}    vr{{ ramp }}   0  vol='{{ reference }} * v(vdd{{ ramp }}) / vdd'
x{{ ramp }}     vdd{{ ramp }}  vdd{{ ramp }}  0  vr{{ ramp }}  vr{{ ramp }}  out{{ ramp }}  bias_ota
eout{{ ramp }}  out{{ ramp }}  0  x{{ ramp }}.o1  0  1
{% endfor %}

.control
set num_threads=1
tran 50n {{ ramps | max + samples | max + 10 }}u uic
{% for ramp in ramps %}
{% for sample in samples %}
meas tran at{{ ramp }}_{{ sample }} find i(v.x{{ ramp }}.vprobe) at={{ ramp + sample }}u
let current = 1e6 * at{{ ramp }}_{{ sample }}
echo "startup_ua_{{ ramp }} = $&current"
{% endfor %}
{% endfor %}
.endc

.end
