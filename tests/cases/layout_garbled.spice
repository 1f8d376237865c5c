* ----------------------------------------------------------------------------
* layout_garbled.spice: a device line that lost its value
* ----------------------------------------------------------------------------

.subckt small vdd vss in out
xn1  out  in   vss  vss  sky130_fd_pr__nfet_01v8  w=8  l=  nf=2
.ends small
