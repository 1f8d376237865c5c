* ----------------------------------------------------------------------------
* extracted_no_tail.spice: a flat sh_ota with no tail finger
* ----------------------------------------------------------------------------

.subckt sh_ota vdd vss inp inn out
X2 vdd__label0xt0 pv__a_3t0 vv__a_4t0 vdd__label0xt1 sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X3 vv pv__a_3t1 vdd__label0xt2 vdd__label0xt1 sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X4 pv__a_3t2 pv__a_3t3 vdd__label0xt3 vdd__label0xt1 sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X5 vdd__label0xt4 pv pv__a_3t4 vdd__label0xt1 sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58
+ w=10 l=0.5
X6 nb__a_2t1 nb__a_2t2 vss__label1xt3 vss__label1xt1 sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=16
X7 pb nb__a_2t3 vss__label1xt4 vss__label1xt1 sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=16
X8 vss__label1xt5 vss__label1xt6 vss__label1xt7 vss__label1xt1 sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0 ps=0 w=4 l=1
X9 nv__a_5t0 net_n38_08_n216_71 vss__label1xt8 sky130_fd_pr__res_xhigh_po_0p35 l=72
X10 net_n38_08_n216_71__a_6t0 vss__label1xt9 vss__label1xt10 sky130_fd_pr__res_xhigh_po_0p35 l=60
Rw2 net_n38_08_n216_71 net_n38_08_n216_71__a_6t0 40.1
Cw0 nb vss 1.5e-15
.ends sh_ota
