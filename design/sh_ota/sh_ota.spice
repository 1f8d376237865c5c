* ----------------------------------------------------------------------------
* sh_ota.spice: folded-cascode OTA with constant-gm bias
* ----------------------------------------------------------------------------

.subckt sh_ota vdd vss inp inn out

* ----------------------------------------------------------------------------
* Constant-gm reference
* ----------------------------------------------------------------------------
xmb1  nb   nb   vss  vss  sky130_fd_pr__nfet_01v8  w=4    l=8   nf=1
xmb2  pb   nb   rb   vss  sky130_fd_pr__nfet_01v8  w=32   l=8   nf=8
xmb3  nb   pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=20   l=20  nf=1
xmb4  pb   pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=20   l=20  nf=1
xrb   rb   vss  vss       sky130_fd_pr__res_xhigh_po_0p35      l=38

* Start-up holds pb low until nb carries current. Pulling pb, rather than
* feeding nb, moves the large gate node of the folding sources first.
xms1a sa   nb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=20  nf=1
xms1b st   nb   sa   vdd  sky130_fd_pr__pfet_01v8  w=1    l=20  nf=1
xms2  st   nb   vss  vss  sky130_fd_pr__nfet_01v8  w=4    l=8   nf=1
xms3  pb   st   vss  vss  sky130_fd_pr__nfet_01v8  w=1    l=1   nf=1

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
* The resistors set the drain voltage of the folding sources and of the
* mirror, so it tracks UT and needs no margin for the resistor corner.
xrp   vdd  rp   vss       sky130_fd_pr__res_xhigh_po_0p35      l=60
xmp5  bp2  bp2  rp   vdd  sky130_fd_pr__pfet_01v8  w=16   l=2   nf=1
xmn5  bp2  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=4    l=8   nf=1
xmp6  bn2  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=20   l=20  nf=1
xmn6  bn2  bn2  rn   vss  sky130_fd_pr__nfet_01v8  w=2    l=2   nf=1
xrn   rn   vss  vss       sky130_fd_pr__res_xhigh_po_0p35      l=80

* ----------------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------------
xmt   tail nb   vss  vss  sky130_fd_pr__nfet_01v8  w=24   l=8   nf=6
xm1   f1   inp  tail vss  sky130_fd_pr__nfet_01v8  w=140  l=5   nf=8
xm2   f2   inn  tail vss  sky130_fd_pr__nfet_01v8  w=140  l=5   nf=8

* ----------------------------------------------------------------------------
* Folding sources and cascodes
* ----------------------------------------------------------------------------
xmf1  f1   pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=140  l=20  nf=4
xmf2  f2   pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=140  l=20  nf=4
xmc1  o1   bp2  f1   vdd  sky130_fd_pr__pfet_01v8  w=80   l=2   nf=4
xmc2  out  bp2  f2   vdd  sky130_fd_pr__pfet_01v8  w=80   l=2   nf=4

* ----------------------------------------------------------------------------
* Low-voltage cascoded mirror
* ----------------------------------------------------------------------------
* Each mirror side is two devices in series, which lowers gm/ID and so the
* mirror's share of the offset within 0.2 V of drain headroom.
xmnc1 o1   bn2  m1   vss  sky130_fd_pr__nfet_01v8  w=10   l=2   nf=2
xmnc2 out  bn2  m2   vss  sky130_fd_pr__nfet_01v8  w=10   l=2   nf=2
xmm1a m1   o1   m1x  vss  sky130_fd_pr__nfet_01v8  w=16   l=20  nf=2
xmm1b m1x  o1   vss  vss  sky130_fd_pr__nfet_01v8  w=16   l=20  nf=2
xmm2a m2   o1   m2x  vss  sky130_fd_pr__nfet_01v8  w=16   l=20  nf=2
xmm2b m2x  o1   vss  vss  sky130_fd_pr__nfet_01v8  w=16   l=20  nf=2

.ends sh_ota
