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
let reference = 1e6 * @m.xdut.xon.msky130_fd_pr__nfet_01v8[id]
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
* Bias branches from vdd
* ----------------------------------------------------------------------------
* Read by name, whether or not the sizes hold an operating point for them.
let branch = 1e6 * @m.xdut.xmv3.msky130_fd_pr__pfet_01v8[id]
echo "branch_ua_xmv3 = $&branch"
let branch = 1e6 * @m.xdut.xmv4.msky130_fd_pr__pfet_01v8[id]
echo "branch_ua_xmv4 = $&branch"
let branch = 1e6 * @m.xdut.xo2.msky130_fd_pr__pfet_01v8[id]
echo "branch_ua_xo2 = $&branch"
let branch = 1e6 * @m.xdut.xpn.msky130_fd_pr__nfet_01v8[id]
echo "branch_ua_xpn = $&branch"
let branch = 1e6 * @m.xdut.xmn5.msky130_fd_pr__nfet_01v8[id]
echo "branch_ua_xmn5 = $&branch"
let branch = 1e6 * @m.xdut.xmp6.msky130_fd_pr__pfet_01v8[id]
echo "branch_ua_xmp6 = $&branch"
let branch = 1e6 * @m.xdut.xsv1a.msky130_fd_pr__pfet_01v8[id]
echo "branch_ua_xsv1a = $&branch"
let branch = 1e6 * @m.xdut.xsv3.msky130_fd_pr__nfet_01v8[id]
echo "branch_ua_xsv3 = $&branch"
let branch = 1e6 * @m.xdut.xsp1a.msky130_fd_pr__pfet_01v8[id]
echo "branch_ua_xsp1a = $&branch"
let branch = 1e6 * @m.xdut.xsp3.msky130_fd_pr__nfet_01v8[id]
echo "branch_ua_xsp3 = $&branch"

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
