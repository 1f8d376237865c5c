* ota_currents: branch currents of sh_ota in unity gain at vcm

vdd   vdd 0  {vdd}
vcm   cm  0  {vdd/2}
xdut  vdd 0 cm out out sh_ota
cload out 0  1p

.control
set num_threads=1
op

* ----------------------------------------------------------------------------
* Tail, folding sources and supply
* ----------------------------------------------------------------------------
let tail   = 1e6 * abs(@m.xdut.xmt.msky130_fd_pr__nfet_01v8[id])
let fold1  = 1e6 * abs(@m.xdut.xmf1.msky130_fd_pr__pfet_01v8[id])
let fold2  = 1e6 * abs(@m.xdut.xmf2.msky130_fd_pr__pfet_01v8[id])
let supply = -1e6 * i(vdd)
echo "tail_ua = $&tail"
echo "fold_ua = $&fold1"
echo "fold_ua = $&fold2"
echo "idd_ua = $&supply"

* ----------------------------------------------------------------------------
* Bias branches
* ----------------------------------------------------------------------------
* xon is the nb diode and its current the reference. xmv3 and xmv4 carry the
* core, xo2 feeds xon, and xpn, xmn5 and xmp6 set the currents of the pb,
* bp2 and bn2 diodes.
let reference = 1e6 * abs(@m.xdut.xon.msky130_fd_pr__nfet_01v8[id])
let core1     = 1e6 * abs(@m.xdut.xmv3.msky130_fd_pr__pfet_01v8[id])
let core2     = 1e6 * abs(@m.xdut.xmv4.msky130_fd_pr__pfet_01v8[id])
let output    = 1e6 * abs(@m.xdut.xo2.msky130_fd_pr__pfet_01v8[id])
let pbranch   = 1e6 * abs(@m.xdut.xpn.msky130_fd_pr__nfet_01v8[id])
let sink      = 1e6 * abs(@m.xdut.xmn5.msky130_fd_pr__nfet_01v8[id])
let source    = 1e6 * abs(@m.xdut.xmp6.msky130_fd_pr__pfet_01v8[id])
echo "reference_ua = $&reference"
echo "core_ua = $&core1"
echo "core_ua = $&core2"
echo "output_ua = $&output"
echo "pb_branch_ua = $&pbranch"
echo "bp2_sink_ua = $&sink"
echo "bn2_source_ua = $&source"

* start-up devices that draw from vdd
let start1 = 1e6 * abs(@m.xdut.xsv1a.msky130_fd_pr__pfet_01v8[id])
let start2 = 1e6 * abs(@m.xdut.xsv3.msky130_fd_pr__nfet_01v8[id])
let start3 = 1e6 * abs(@m.xdut.xsp1a.msky130_fd_pr__pfet_01v8[id])
let start4 = 1e6 * abs(@m.xdut.xsp3.msky130_fd_pr__nfet_01v8[id])
echo "startup_ua = $&start1"
echo "startup_ua = $&start2"
echo "startup_ua = $&start3"
echo "startup_ua = $&start4"
.endc

.end
