* ota_dc_slope: open-loop DC transfer of sh_ota around the input common mode

vdd   vdd 0  {vdd}
vcm   cm  0  {vdd/2}
vdiff ip  cm dc 0
xdut  vdd 0 ip cm out sh_ota
cload out 0 1p

.control
set num_threads=1
dc vdiff -2m 2m 4u
wrdata slope.txt v(out)
let count = length(v(out))
echo "points = $&count"
.endc

.end
