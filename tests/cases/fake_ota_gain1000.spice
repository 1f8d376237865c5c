* ----------------------------------------------------------------------------
* fake_ota_gain1000.spice: linear OTA model, gain 1000, offset 0.5 mV
* ----------------------------------------------------------------------------
.subckt sh_ota vdd vss inp inn out
vos   ins  inp  dc 0.5m
gota  vss  out  ins  inn  1u
rout  out  mid  1g
emid  mid  vss  vdd  vss  0.5
rsup  vdd  vss  1meg
.ends sh_ota
