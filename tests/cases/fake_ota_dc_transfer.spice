* ----------------------------------------------------------------------------
* fake_ota_dc_transfer.spice: 10 uS into a load with its balance at 0.6 V
* ----------------------------------------------------------------------------
* The load draws 1 nA/V x (u + u |u| / 2 V) with u = vout - 0.6 V, so the
* input difference at vout is 0.1 mV/V x (u + u |u| / 2) and the gain falls
* from 10000 at the balance point to 5556 at 1.4 V. Node o1 stands for the
* mirror's diode side, which sits at the balance point.
.subckt sh_ota vdd vss inp inn out
vo1   o1   vss  0.6
gota  vss  out  inp  inn  10u
bload out  vss  i = '1n * ((v(out, vss) - 0.6) + 0.5 * (v(out, vss) - 0.6) * abs(v(out, vss) - 0.6))'
.ends sh_ota
