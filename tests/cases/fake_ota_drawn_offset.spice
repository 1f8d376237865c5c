* ----------------------------------------------------------------------------
* fake_ota_drawn_offset.spice: gain 1e6, offset drawn per copy, sigma 0.5 mV
* ----------------------------------------------------------------------------
* ngspice evaluates the parameter once for every instance, so each copy
* draws its own offset from the deck's seed.
.subckt sh_ota vdd vss inp inn out
.param drawn = agauss(0, 0.5m, 1)
vos   ins  inp  dc {drawn}
gota  vss  out  ins  inn  1m
rout  out  mid  1g
emid  mid  vss  vdd  vss  0.5
.ends sh_ota
