* ----------------------------------------------------------------------------
* bias_cgm.spice: constant-gm reference with start-up and cascode bias
* ----------------------------------------------------------------------------

.subckt bias_cgm vdd vss nb pb bp2 bn2

* ----------------------------------------------------------------------------
* Constant-gm reference
* ----------------------------------------------------------------------------
* The bias of sh_ota before the wide VGS/R cell replaced it, kept as drawn
* so the study can run it again.
xmb1  nb   nb   vss  vss   sky130_fd_pr__nfet_01v8          w=4     l=8    nf=1
xmb2  pb   nb   rb   vss   sky130_fd_pr__nfet_01v8          w=32    l=8    nf=8
xmb3  nb   pb   vdd  vdd   sky130_fd_pr__pfet_01v8          w=20    l=20   nf=1
xmb4  pb   pb   vdd  vdd   sky130_fd_pr__pfet_01v8          w=20    l=20   nf=1
xrb   rb   vss  vss        sky130_fd_pr__res_xhigh_po_0p35  l=38

* Start-up holds pb low until nb carries current. Pulling pb, rather than
* feeding nb, moves the large gate node of the folding sources first.
xms1a sa   nb   vdd  vdd   sky130_fd_pr__pfet_01v8          w=1     l=20   nf=1
xms1b st   nb   sa   vdd   sky130_fd_pr__pfet_01v8          w=1     l=20   nf=1
xms2  st   nb   vss  vss   sky130_fd_pr__nfet_01v8          w=4     l=8    nf=1
xms3  pb   st   vss  vss   sky130_fd_pr__nfet_01v8          w=1     l=1    nf=1

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
xrp   vdd  rp   vss        sky130_fd_pr__res_xhigh_po_0p35  l=60
xmp5  bp2  bp2  rp   vdd   sky130_fd_pr__pfet_01v8          w=16    l=2    nf=1
xmn5  bp2  nb   vss  vss   sky130_fd_pr__nfet_01v8          w=4     l=8    nf=1
xmp6  bn2  pb   vdd  vdd   sky130_fd_pr__pfet_01v8          w=20    l=20   nf=1
xmn6  bn2  bn2  rn   vss   sky130_fd_pr__nfet_01v8          w=2     l=2    nf=1
xrn   rn   vss  vss        sky130_fd_pr__res_xhigh_po_0p35  l=80

.ends bias_cgm
