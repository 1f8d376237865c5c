* bias_mismatch: tail currents of balanced copies with the kit's mismatch

* ----------------------------------------------------------------------------
* Copies
* ----------------------------------------------------------------------------
* Every copy draws its own mismatch, and eout holds its out at its o1. The
* currents are printed with print, whose ten digits keep the copies apart.
.option seed={{ seed }}
vdd   vdd  0  {vdd}
vr    vr   0  {{ reference }}
{% for copy in range(copies) %}
x{{ copy }}  vdd  vdd  0  vr  vr  out{{ copy }}  bias_ota
e{{ copy }}  out{{ copy }}  0  x{{ copy }}.o1  0  1
{% endfor %}

.control
set num_threads=1
op
{% for copy in range(copies) %}
let tail_ua = 1e6 * i(v.x{{ copy }}.vprobe)
print tail_ua
{% endfor %}
.endc

.end
