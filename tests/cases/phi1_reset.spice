* phi1_reset: sh_ota returns x from 0.49 V above vcm into 7 pF

* ----------------------------------------------------------------------------
* Unity gain through S2, as at tick 1 after a 1 V input step
* ----------------------------------------------------------------------------
vdd   vdd 0   {vdd}
vcm   cm  0   {vdd/2}
xdut  vdd 0 cm out out sh_ota
cnode out 0   7p
.ic v(out)={vdd/2 + 0.49}

.control
set num_threads=1
tran 10n 4u
let away = v(out) - v(cm)
meas tran left find away at=1.5625u
let left_mv = 1000 * left
echo "left_mv = $&left_mv"
.endc

.end
