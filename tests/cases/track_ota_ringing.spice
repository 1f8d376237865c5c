* ----------------------------------------------------------------------------
* track_ota_ringing.spice: two gm stages with a pole between
* ----------------------------------------------------------------------------
.subckt sh_ota vdd vss inp inn out
gin   vss  m    inp  inn  1u
rm    m    vss  1meg
cm    m    vss  0.3p
gout  vss  out  m    vss  20u
rout  out  mid  1g
emid  mid  vss  vdd  vss  0.5
.ends sh_ota
