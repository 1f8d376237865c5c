* hold_loop_margin: phase margin of sh_ota with CH from out to inn

* ----------------------------------------------------------------------------
* Hold configuration
* ----------------------------------------------------------------------------
* CH feeds out back to inn as in phi2, and 1.2 pF loads out. A 1 TH choke
* across CH sets the operating point and is open at every frequency swept.
vdd   vdd 0   {vdd}
vcm   cm  0   {vdd/2}
xdut  vdd 0 cm inn out sh_ota
cload out 0   1.2p
chold out x   4p
lfb   out x   1e12

* ----------------------------------------------------------------------------
* Loop break at inn
* ----------------------------------------------------------------------------
* Tian's method: one AC run with the series voltage source, one with the
* shunt current source, so every load stays on its node in both.
vbrk  inn x   dc 0 ac 1
ibrk  0   inn dc 0 ac 0

.control
set num_threads=1
op

* voltage injection
ac dec 40 1k 100meg
let returned = v(x)
let driven   = v(inn)

* current injection
alter vbrk acmag=0
alter ibrk acmag=1
ac dec 40 1k 100meg
let back = -i(vbrk)

* Tv = -returned/driven and Ti = -back/(back + 1), combined as
* (Tv Ti - 1)/(Tv + Ti + 2) and cleared of fractions, because Ti is infinite
* when inn draws no current.
let va   = ac1.returned
let vb   = ac1.driven
let loop = (va * back - vb * (back + 1)) / (vb * (back + 2) - va * (back + 1))
let level = db(loop)
let phase = 180 / pi * cph(loop)
meas ac crossing when level=0 fall=1
meas ac lag find phase at=crossing
let margin = 180 + lag
echo "crossing_hz = $&crossing"
echo "margin_deg = $&margin"
.endc

.end
