* ----------------------------------------------------------------------------
* fake_ota_linear_input.spice: gain 1000, balance 0.6 V, 6.4 pF on each input
* ----------------------------------------------------------------------------
.subckt sh_ota vdd vss inp inn out
cinp  inp  vss  6.4p
cinn  inn  vss  6.4p
gota  vss  out  inp  inn  100u
rout  out  mid  10meg
vmid  mid  vss  0.6
.ends sh_ota
