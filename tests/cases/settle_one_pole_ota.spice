* ----------------------------------------------------------------------------
* settle_one_pole_ota.spice: gm 20 uS, 500 Mohm, 2 pF on each input
* ----------------------------------------------------------------------------
.subckt sh_ota vdd vss inp inn out
cinp  inp  vss  2p
cinn  inn  vss  2p
gota  vss  out  inp  inn  20u
rout  out  mid  500meg
emid  mid  vss  vdd  vss  0.5
.ends sh_ota
