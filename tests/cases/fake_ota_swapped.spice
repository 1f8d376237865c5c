* ----------------------------------------------------------------------------
* fake_ota_swapped.spice: linear OTA model with its inputs exchanged
* ----------------------------------------------------------------------------
.subckt sh_ota vdd vss inp inn out
gota  vss  out  inn  inp  1u
rout  out  mid  1g
emid  mid  vss  vdd  vss  0.5
.ends sh_ota
