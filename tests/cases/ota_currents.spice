* ota_currents: branch currents of sh_ota in unity gain at vcm

vdd   vdd 0  {vdd}
vcm   cm  0  {vdd/2}
xdut  vdd 0 cm out out sh_ota
cload out 0  1p

.control
set num_threads=1
op
let tail   = 1e6 * abs(@m.xdut.xmt.msky130_fd_pr__nfet_01v8[id])
let fold1  = 1e6 * abs(@m.xdut.xmf1.msky130_fd_pr__pfet_01v8[id])
let fold2  = 1e6 * abs(@m.xdut.xmf2.msky130_fd_pr__pfet_01v8[id])
let branch = 1e6 * abs(@m.xdut.xmb1.msky130_fd_pr__nfet_01v8[id])
let supply = -1e6 * i(vdd)
echo "tail_ua = $&tail"
echo "fold_ua = $&fold1"
echo "fold_ua = $&fold2"
echo "reference_ua = $&branch"
echo "idd_ua = $&supply"
.endc

.end
