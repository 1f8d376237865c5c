* hold_loop_margin: phase margin of sh_ota with CH from out to inn

* ----------------------------------------------------------------------------
* Hold configuration
* ----------------------------------------------------------------------------
* CH feeds out back to inn as in phi2, and 1.2 pF loads out. A 1 TH choke
* closes the loop at DC, so the AC test source alone drives CH.
vdd   vdd 0   {vdd}
vcm   cm  0   {vdd/2}
xdut  vdd 0 cm x out sh_ota
cload out 0   1.2p
lfb   out x   1e12
chold x   tst 4p
vtest tst 0   dc 0 ac 1

.control
set num_threads=1
op
ac dec 40 1k 100meg
let loop  = -v(out) / v(tst)
let level = db(loop)
let phase = 180 / pi * cph(loop)
meas ac crossing when level=0 fall=1
meas ac lag find phase at=crossing
let margin = 180 + lag
echo "crossing_hz = $&crossing"
echo "margin_deg = $&margin"
.endc

.end
