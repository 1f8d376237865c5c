* ----------------------------------------------------------------------------
* fake_ota_limits_2u_3u.spice: transconductor sourcing 2 uA, sinking 3 uA
* ----------------------------------------------------------------------------
* Each limit is reached within 10 mV of input difference.
.subckt sh_ota vdd vss inp inn out
bota  vss  out  i = '2u * max(tanh(v(inp, inn) / 10m), 0) + 3u * min(tanh(v(inp, inn) / 10m), 0)'
.ends sh_ota
