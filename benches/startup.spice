* startup: tail current after a supply ramp from 0 V with nodes discharged

* ----------------------------------------------------------------------------
* Supplies, 10 us and 100 us ramps
* ----------------------------------------------------------------------------
vfast vfast 0 pwl(0 0 10u {vdd})
vslow vslow 0 pwl(0 0 100u {vdd})

* ----------------------------------------------------------------------------
* Fast ramp
* ----------------------------------------------------------------------------
* The inputs sit 0.2 VDD apart, so the whole tail current steers through the
* input pair and leaves the output into a source held at VDD/2.
epf   pf   0 vol='0.6 * v(vfast)'
enf   nf   0 vol='0.4 * v(vfast)'
eof   hf   0 vol='0.5 * v(vfast)'
vof   of   hf 0
xfast vfast 0 pf nf of sh_ota

* ----------------------------------------------------------------------------
* Slow ramp
* ----------------------------------------------------------------------------
eps   ps   0 vol='0.6 * v(vslow)'
ens   ns   0 vol='0.4 * v(vslow)'
eos   hs   0 vol='0.5 * v(vslow)'
vos   os   hs 0
xslow vslow 0 ps ns os sh_ota

.control
set num_threads=1
tran 50n 120u uic
meas tran tail_fast find i(vof) at=30u
meas tran tail_slow find i(vos) at=120u
let fast_ua = 1e6 * tail_fast
let slow_ua = 1e6 * tail_slow
echo "tail_ua = $&fast_ua"
echo "tail_ua = $&slow_ua"
.endc

.end
