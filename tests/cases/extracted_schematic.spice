* ----------------------------------------------------------------------------
* extracted_schematic.spice: the schematic of extracted_small.spice
* ----------------------------------------------------------------------------

.subckt sh_ota vdd vss inp inn out
xmt   tail nb   vss  vss   sky130_fd_pr__nfet_01v8          w=8     l=8    nf=2
xmv3  vv   pv   vdd  vdd   sky130_fd_pr__pfet_01v8          w=20    l=0.5  nf=2
xmv4  pv   pv   vdd  vdd   sky130_fd_pr__pfet_01v8          w=20    l=0.5  nf=2
xon   nb   nb   vss  vss   sky130_fd_pr__nfet_01v8          w=4     l=16   nf=1
xpn   pb   nb   vss  vss   sky130_fd_pr__nfet_01v8          w=4     l=16   nf=1
xrv   nv   rv   vss        sky130_fd_pr__res_xhigh_po_0p35  l=72
xrp   rv   vss  vss        sky130_fd_pr__res_xhigh_po_0p35  l=60
.ends sh_ota
