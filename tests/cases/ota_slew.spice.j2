* ota_slew: output current of sh_ota with its inputs overdriven, out held at 0.9 V

* ----------------------------------------------------------------------------
* Inputs 0.3 V apart about vr
* ----------------------------------------------------------------------------
vdd   vdd 0   {vdd}
vr    vr  0   {{ bank.reset_level_v }}
vp    inp vr  0.15
vn    inn vr  -0.15
xdut  vdd 0 inp inn out sh_ota
vhold out 0   0.9

* i(vhold) is positive when sh_ota drives current into out, so inp high must
* give a positive source_ua and inn high a positive sink_ua.
.control
set num_threads=1
op
let sourced = 1e6 * i(vhold)
echo "source_ua = $&sourced"

alter vp -0.15
alter vn 0.15
op
let sunk = -1e6 * i(vhold)
echo "sink_ua = $&sunk"
.endc

.end
