* bias_operating: tail current, pair gm and the bias's own current of one bias type

* ----------------------------------------------------------------------------
* Balanced halves
* ----------------------------------------------------------------------------
* Both inputs sit at vr and eout holds out at the voltage of o1, as in the
* operating testbench of sh_ota. The bias draws from vdd through vown alone.
vdd   vdd  0     {vdd}
vown  vdd  vddb  0
vr    vr   0     {{ reference }}
xdut  vdd  vddb  0  vr  vr  out  bias_ota
eout  out  0     xdut.o1  0  1

.control
set num_threads=1
op
let tail = 1e6 * i(v.xdut.vprobe)
let pair = 1e6 * @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]
let gm = 1e6 * @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]
let own = 1e6 * i(vown)
echo "tail_ua = $&tail"
echo "pair_ua = $&pair"
echo "pair_gm_us = $&gm"
echo "bias_ua = $&own"
{% for share in shares %}
let share = 1e6 * @m.xdut.xbias.{{ share }}.msky130_fd_pr__pfet_01v8[id]
echo "share_ua_{{ share }} = $&share"
{% endfor %}
.endc

.end
