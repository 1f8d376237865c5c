* ----------------------------------------------------------------------------
* fake_ota_one_pole.spice: gm 1 uS, 1 Gohm, 4 pF on each input
* ----------------------------------------------------------------------------
.subckt sh_ota vdd vss inp inn out
cinp  inp  vss  4p
cinn  inn  vss  4p
gota  vss  out  inp  inn  1u
rout  out  mid  1g
emid  mid  vss  vdd  vss  0.5
.ends sh_ota
