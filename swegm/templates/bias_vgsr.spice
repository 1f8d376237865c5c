* ----------------------------------------------------------------------------
* bias_vgsr.spice: VGS/R reference with start-up and cascode bias
* ----------------------------------------------------------------------------

.subckt bias_vgsr vdd vss nb pb bp2 bn2

* ----------------------------------------------------------------------------
* VGS/R reference
* ----------------------------------------------------------------------------
* The follower xmv2 holds the gate-source voltage of xmv1 across xrv, so the
* current is VGS/R. xmv1 has the size of xmb1 in bias_cgm, so nb keeps the
* tail's mirror ratio. The mirror xmv3, xmv4 is wide and short because its
* diode, xmv2 and VGS of xmv1 share 1.71 V at slow_cold. The gate capacitor
* xcv makes vb the dominant pole of the loop, without which it oscillates
* between start-up and cut-off.
xmv1  vb   nb   vss  vss   sky130_fd_pr__nfet_01v8          w=4     l=8    nf=1
xmv2  pv   vb   nb   vss   sky130_fd_pr__nfet_01v8          w=10    l=1    nf=1
xmv3  vb   pv   vdd  vdd   sky130_fd_pr__pfet_01v8          w=80    l=0.5  nf=8
xmv4  pv   pv   vdd  vdd   sky130_fd_pr__pfet_01v8          w=80    l=0.5  nf=8
xrv   nb   vss  vss        sky130_fd_pr__res_xhigh_po_0p35  l=268
xcv   vss  vb   vss  vss   sky130_fd_pr__nfet_01v8          w=20    l=20   nf=1

* pb at the density of the folding sources
xmv5  pb   nb   vss  vss   sky130_fd_pr__nfet_01v8          w=4     l=8    nf=1
xmv6  pb   pb   vdd  vdd   sky130_fd_pr__pfet_01v8          w=20    l=20   nf=1

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* xms3 lifts the gate of xmv2 until nb carries current. Pulling pb low, as
* the drawn cell does, holds the drain of xmv2 below its source and latches,
* and feeding nb turns xmv1 on, which holds that gate low.
xms1a sa   nb   vdd  vdd   sky130_fd_pr__pfet_01v8          w=1     l=20   nf=1
xms1b st   nb   sa   vdd   sky130_fd_pr__pfet_01v8          w=1     l=20   nf=1
xms2  st   nb   vss  vss   sky130_fd_pr__nfet_01v8          w=4     l=8    nf=1
xms3  vdd  st   vb   vss   sky130_fd_pr__nfet_01v8          w=1     l=1    nf=1

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
xrp   vdd  rp   vss        sky130_fd_pr__res_xhigh_po_0p35  l=60
xmp5  bp2  bp2  rp   vdd   sky130_fd_pr__pfet_01v8          w=16    l=2    nf=1
xmn5  bp2  nb   vss  vss   sky130_fd_pr__nfet_01v8          w=4     l=8    nf=1
xmp6  bn2  pb   vdd  vdd   sky130_fd_pr__pfet_01v8          w=20    l=20   nf=1
xmn6  bn2  bn2  rn   vss   sky130_fd_pr__nfet_01v8          w=2     l=2    nf=1
xrn   rn   vss  vss        sky130_fd_pr__res_xhigh_po_0p35  l=80

* pb start-up. The branch that sets pb carries a fraction of a microampere
* into the gates of the folding sources, which would take about 100 us to
* charge, so pb is pulled low until xmp6 lifts bn2.
xsp1a spa  bn2  vdd  vdd   sky130_fd_pr__pfet_01v8          w=1     l=20   nf=1
xsp1b spt  bn2  spa  vdd   sky130_fd_pr__pfet_01v8          w=1     l=20   nf=1
xsp2  spt  bn2  vss  vss   sky130_fd_pr__nfet_01v8          w=4     l=8    nf=1
xsp3  pb   spt  vss  vss   sky130_fd_pr__nfet_01v8          w=1     l=1    nf=1

.ends bias_vgsr
