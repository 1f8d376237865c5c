* ota_dc_transfer: input difference of sh_ota at held output levels, inn at vr

* ----------------------------------------------------------------------------
* Open loop, inp swept about vr
* ----------------------------------------------------------------------------
vdd   vdd 0   {vdd}
vr    vr  0   {{ reset_level_v }}
vd    inp vr  dc 0
xdut  vdd 0   inp vr out sh_ota
cout  out 0   1p

* ----------------------------------------------------------------------------
* Balance point and the difference at each level
* ----------------------------------------------------------------------------
* The sweep runs in 1 uV steps, where the output moves by a few mV, so the
* linear interpolation of meas is well inside the comparison's tolerance. A
* level outside the sweep leaves its meas undefined and its line unprinted.
.control
set num_threads=1
dc vd -0.3m 0.5m 1u
meas dc balance find v(out) at=0
meas dc mirror find v(xdut.o1) at=0
echo "balance_v = $&balance"
echo "o1_v = $&mirror"
{% for level in levels %}

meas dc difference_{{ loop.index }} when v(out)={{ level }}
let delta = 1e6 * difference_{{ loop.index }}
echo "level_v = {{ level }}"
echo "delta_uv = $&delta"
{% endfor %}
.endc

.end
