* ota_operating: id, gm and gds of every sh_ota device with both halves balanced

* ----------------------------------------------------------------------------
* Balanced halves
* ----------------------------------------------------------------------------
* Both inputs sit at vr and eout holds out at the voltage of o1, so the two
* halves see the same node voltages and carry the same currents. Only
* sh_ota draws from vdd.
vdd   vdd 0  {vdd}
vr    vr  0  {{ bank.reset_level_v }}
xdut  vdd 0 vr vr out sh_ota
eout  out 0  xdut.o1 0 1

* ----------------------------------------------------------------------------
* Copy of the pair device xm1 for its gm at the terminals
* ----------------------------------------------------------------------------
* The copy sees the node voltages of xm1 through ideal sources, so it draws
* nothing from vdd and loads no node of sh_ota. Its gate alone carries the
* small signal.
{% set pair = devices.xm1 %}
vcg    cgate  vr      dc 0  ac 1
ecd    cd     0       xdut.f1    0  1
vcd    cd     cdrain  0
ecs    csrc   0       xdut.tail  0  1
xcopy  cdrain cgate   csrc 0  {{ pair.model }}  w={{ pair.w }}  l={{ pair.l }}  nf={{ pair.nf }}

.control
set num_threads=1
op

* ----------------------------------------------------------------------------
* Supply, balance, reference branch and mirror node
* ----------------------------------------------------------------------------
let supply = -1e6 * i(vdd)
echo "idd_ua = $&supply"
let unbalance = 1e9 * i(eout)
echo "out_na = $&unbalance"
let reference = 1e6 * @m.xdut.xmb1.msky130_fd_pr__nfet_01v8[id]
echo "reference_ua = $&reference"
let inner = v(xdut.m1x)
echo "m1x_v = $&inner"

* ----------------------------------------------------------------------------
* Every device with an operating point in the sizes
* ----------------------------------------------------------------------------
* ngspice gives a pfet's drain current positive from source to drain, so no
* sign is changed and a device that conducts backwards reads negative.
{% for name, entry in devices.items() if entry.id_ua is defined %}
{% set device = "@m.xdut." ~ name ~ ".m" ~ entry.model %}
let current = 1e6 * {{ device }}[id]
let gm = 1e6 * {{ device }}[gm]
let gds = 1e9 * {{ device }}[gds]
echo "id_ua_{{ name }} = $&current"
echo "gm_us_{{ name }} = $&gm"
echo "gds_nanosiemens_{{ name }} = $&gds"
{% endfor %}

* ----------------------------------------------------------------------------
* Pair gm at the terminals
* ----------------------------------------------------------------------------
let copy_current = 1e6 * @m.xcopy.m{{ pair.model }}[id]
let copy_gm = 1e6 * @m.xcopy.m{{ pair.model }}[gm]
echo "id_ua_copy = $&copy_current"
echo "gm_us_copy = $&copy_gm"
ac lin 1 1 1
let terminal = 1e6 * real(i(vcd))
echo "gm_ac_us_xm1 = $&terminal"
.endc

.end
