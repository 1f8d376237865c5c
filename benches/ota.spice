* ota: open-loop DC gain at three output levels and input offset

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------
vdd  vdd 0  {vdd}
vcm  cm  0  {vdd/2}
vin  ip  cm dc 0 ac 1

* ----------------------------------------------------------------------------
* Open loop, DC servo on inn
* ----------------------------------------------------------------------------
* The servo holds each output at its level through 1 TH, which is open at
* 1 Hz, while 1 F grounds inn for AC. The gain is read at 1 Hz.
xlow  vdd 0 ip nlow  olow  sh_ota
clow  olow 0 1p
elow  slow 0 vol='vdd/2 + 100 * (v(olow) - 0.4)'
llow  slow nlow 1e12
cslow nlow cm 1

xmid  vdd 0 ip nmid  omid  sh_ota
cmid  omid 0 1p
emid  smid 0 vol='vdd/2 + 100 * (v(omid) - 0.9)'
lmid  smid nmid 1e12
csmid nmid cm 1

xhigh vdd 0 ip nhigh ohigh sh_ota
chigh ohigh 0 1p
ehigh shigh 0 vol='vdd/2 + 100 * (v(ohigh) - 1.4)'
lhigh shigh nhigh 1e12
cshig nhigh cm 1

* ----------------------------------------------------------------------------
* Unity gain for the offset
* ----------------------------------------------------------------------------
* It has a supply of its own, so its current is the OTA's alone.
vfol  vfol 0  {vdd}
xfol  vfol 0 cm ofol ofol sh_ota
cfol  ofol 0 1p

.control
set num_threads=1
op
let level_low  = v(olow)
let level_mid  = v(omid)
let level_high = v(ohigh)
echo "vout_low = $&level_low"
echo "vout_mid = $&level_mid"
echo "vout_high = $&level_high"
let offset = 1000 * (v(ofol) - v(cm))
echo "offset_mv = $&offset"
let supply = -1e6 * i(vfol)
echo "idd_ua = $&supply"

* A gain read away from its level would be judged at the wrong point
let missed = abs(level_low - 0.4) + abs(level_mid - 0.9) + abs(level_high - 1.4)
if missed > 1e-3
  echo "error: servo left an output more than 1 mV from its level"
else
  ac lin 1 1 1
  let gain_low  = db(v(olow))
  let gain_mid  = db(v(omid))
  let gain_high = db(v(ohigh))
  if real(v(olow)) < 0 | real(v(omid)) < 0 | real(v(ohigh)) < 0
    echo "error: an output moves against inp"
  else
    echo "gain_db = $&gain_low"
    echo "gain_db = $&gain_mid"
    echo "gain_db = $&gain_high"
  end
end
.endc

.end
