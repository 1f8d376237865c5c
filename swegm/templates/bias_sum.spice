* ----------------------------------------------------------------------------
* bias_sum.spice: PTAT and VGS/R shares summed, with start-up and cascode bias
* ----------------------------------------------------------------------------

.subckt bias_sum vdd vss nb pb bp2 bn2

* ----------------------------------------------------------------------------
* PTAT share, constant-gm core
* ----------------------------------------------------------------------------
xmg1  ng   ng   vss  vss   sky130_fd_pr__nfet_01v8          w=4     l=8    nf=1
xmg2  pg   ng   rg   vss   sky130_fd_pr__nfet_01v8          w=32    l=8    nf=8
xmg3  ng   pg   vdd  vdd   sky130_fd_pr__pfet_01v8          w=20    l=20   nf=2
xmg4  pg   pg   vdd  vdd   sky130_fd_pr__pfet_01v8          w=20    l=20   nf=2
xrg   rg   vss  vss        sky130_fd_pr__res_xhigh_po_0p35  l=70.5

* Start-up, pulls pg low until ng carries current
xsg1a sga  ng   vdd  vdd   sky130_fd_pr__pfet_01v8          w=1     l=20   nf=1
xsg1b sgt  ng   sga  vdd   sky130_fd_pr__pfet_01v8          w=1     l=20   nf=1
xsg2  sgt  ng   vss  vss   sky130_fd_pr__nfet_01v8          w=8     l=8    nf=2
xsg3  pg   sgt  vss  vss   sky130_fd_pr__nfet_01v8          w=1     l=1    nf=1

* ----------------------------------------------------------------------------
* VGS/R share
* ----------------------------------------------------------------------------
* xmv1 is wide and runs in weak inversion. In ngspice, which holds the
* resistor's body constant, this share falls with temperature as the PTAT
* share rises. With the kit's coefficient the resistor falls about as fast
* as VGS, and the share rises slightly.
* The gate capacitor xcv makes vv the dominant pole of the loop, without
* which it oscillates between start-up and cut-off.
xmv1  vv   nv   vss  vss   sky130_fd_pr__nfet_01v8          w=40    l=1    nf=4
xmv2  pv   vv   nv   vss   sky130_fd_pr__nfet_01v8          w=10    l=1    nf=1
xmv3  vv   pv   vdd  vdd   sky130_fd_pr__pfet_01v8          w=80    l=0.5  nf=8
xmv4  pv   pv   vdd  vdd   sky130_fd_pr__pfet_01v8          w=80    l=0.5  nf=8
xrv   nv   vss  vss        sky130_fd_pr__res_xhigh_po_0p35  l=402
xcv   vss  vv   vss  vss   sky130_fd_pr__nfet_01v8          w=20    l=20   nf=1

* Start-up, lifts vv until nv carries current
xsv1a sva  nv   vdd  vdd   sky130_fd_pr__pfet_01v8          w=1     l=20   nf=1
xsv1b svt  nv   sva  vdd   sky130_fd_pr__pfet_01v8          w=1     l=20   nf=1
xsv2  svt  nv   vss  vss   sky130_fd_pr__nfet_01v8          w=160   l=1    nf=16
xsv3  vdd  svt  vv   vss   sky130_fd_pr__nfet_01v8          w=1     l=1    nf=1

* ----------------------------------------------------------------------------
* Sum at half the output current
* ----------------------------------------------------------------------------
* Each output device carries half its core's current, and nb and pb sit at
* the current densities of xmb1 and xmb4 in bias_cgm. The kit bins pfet_01v8
* no longer than 20 um, so xpp1 and xpp2 make one device of 20/40.
xo1   nb   pg   vdd  vdd   sky130_fd_pr__pfet_01v8          w=10    l=20   nf=1
xo2   nb   pv   vdd  vdd   sky130_fd_pr__pfet_01v8          w=40    l=0.5  nf=4
xon   nb   nb   vss  vss   sky130_fd_pr__nfet_01v8          w=4     l=16   nf=1
xpn   pb   nb   vss  vss   sky130_fd_pr__nfet_01v8          w=4     l=16   nf=1
xpp1  pb   pb   ppx  vdd   sky130_fd_pr__pfet_01v8          w=20    l=20   nf=1
xpp2  ppx  pb   vdd  vdd   sky130_fd_pr__pfet_01v8          w=20    l=20   nf=1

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

.ends bias_sum
