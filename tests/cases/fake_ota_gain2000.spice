* ----------------------------------------------------------------------------
* fake_ota_gain2000.spice: linear OTA model, gain 2000, offset -0.3 mV
* ----------------------------------------------------------------------------
.subckt sh_ota vdd vss inp inn out
vos   ins  inp  dc -0.3m
gota  vss  out  ins  inn  2u
rout  out  mid  1g
emid  mid  vss  vdd  vss  0.5
.ends sh_ota
