* ----------------------------------------------------------------------------
* hold_noise_one_pole.spice: gm 20 uS behind a 250 kohm noisy resistor
* ----------------------------------------------------------------------------
* Nothing loads sense, so the resistor's whole noise voltage reaches the
* transconductor's input.
.subckt sh_ota vdd vss inp inn out
cinp   inp    vss    2p
cinn   inn    vss    2p
rnoise inp    sense  250k
gota   vss    out    sense  inn  20u
rout   out    mid    500meg
emid   mid    vss    vdd    vss  0.5
.ends sh_ota
