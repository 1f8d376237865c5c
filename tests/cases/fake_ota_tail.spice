* ----------------------------------------------------------------------------
* fake_ota_tail.spice: output current source that turns on above 1.5 V
* ----------------------------------------------------------------------------
* Sources 1.25 uA into out once the supply passes 1.5 V, as a steered tail.
.subckt sh_ota vdd vss inp inn out
btail vss out i = '1.25u * (v(vdd, vss) > 1.5 ? 1 : 0) * (v(inp, inn) > 0 ? 1 : -1)'
.ends sh_ota
