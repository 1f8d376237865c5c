* ----------------------------------------------------------------------------
* layout_small.spice: a few kit devices for the layout writer's reader
* ----------------------------------------------------------------------------

.subckt other a b
xq   a  b  a  a  sky130_fd_pr__nfet_01v8  w=1  l=1
.ends other

.subckt small vdd vss in out
* Inverter with a load resistor
xn1  out  in   vss  vss  sky130_fd_pr__nfet_01v8  w=8  l=0.5  nf=2
XP1  OUT  IN   VDD  VDD  sky130_fd_pr__pfet_01v8
+    w=4  l=0.5                $ one finger
xr1  out  vss  vss       sky130_fd_pr__res_xhigh_po_0p35  l=10
.ends small
