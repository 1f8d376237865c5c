* ----------------------------------------------------------------------------
* fake_ota_two_poles.spice: gain 1000, poles at 1 kHz and 1 MHz
* ----------------------------------------------------------------------------
* The output is a voltage source, so the load of the bench moves no pole.
.subckt sh_ota vdd vss inp inn out
emid  mid  vss  vdd  vss  0.5
gone  mid  one  inp  inn  1m
rone  one  mid  1meg
cone  one  mid  159.155p
gtwo  mid  two  one  mid  1m
rtwo  two  mid  1k
ctwo  two  mid  159.155p
eout  out  vss  two  vss  1
.ends sh_ota
