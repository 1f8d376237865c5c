* ----------------------------------------------------------------------------
* fake_ota_limits_3u_2u.spice: transconductor sourcing 3 uA, sinking 2 uA
* ----------------------------------------------------------------------------
* Each limit is reached within 10 mV of input difference.
.subckt sh_ota vdd vss inp inn out
bota  vss  out  i = '3u * max(tanh(v(inp, inn) / 10m), 0) + 2u * min(tanh(v(inp, inn) / 10m), 0)'
.ends sh_ota
