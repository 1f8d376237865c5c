* ----------------------------------------------------------------------------
* track_ota_gm.spice: gm 20 uS into 1 Gohm, no capacitance
* ----------------------------------------------------------------------------
.subckt sh_ota vdd vss inp inn out
gota  vss  out  inp  inn  20u
rout  out  mid  1g
emid  mid  vss  vdd  vss  0.5
.ends sh_ota
