* ----------------------------------------------------------------------------
* fake_ota_level_gain.spice: gm 1 uS into 1 nS x (1 + vout/1 V)
* ----------------------------------------------------------------------------
* The load draws 1 nA/V x (vout + vout^2/2 V), so the gain falls from 714 at
* vout 0.4 V to 526 at 0.9 V and 417 at 1.4 V.
.subckt sh_ota vdd vss inp inn out
gota  vss  out  inp  inn  1u
bload out  vss  i = '1n * (v(out, vss) + 0.5 * v(out, vss) * v(out, vss))'
.ends sh_ota
