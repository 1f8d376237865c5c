* ----------------------------------------------------------------------------
* settle_two_pole_ota.spice: two 20 uS stages, 50 kohm and 6 pF inside
* ----------------------------------------------------------------------------
.subckt sh_ota vdd vss inp inn out
cinp  inp  vss  2p
cinn  inn  vss  2p
gin   vss  m    inp  inn  20u
rm    m    mid  50k
cm    m    mid  6p
gout  vss  out  m    mid  20u
rout  out  mid  500meg
emid  mid  vss  vdd  vss  0.5
.ends sh_ota
