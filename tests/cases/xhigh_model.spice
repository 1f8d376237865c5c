* xhigh_model: a poly resistor in the kit's manner, coefficients on its models
.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param  leff = {l-0.0592}
+ weff = {w-0.056}
+ rhead = {188.2/(weff+1.41)}
+ rbody = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/weff} ;  body of the resistor
rend1 r0 t1 reshead r = {rhead}
rend2 t2 r1 reshead r = {rhead}
rbody t1 t2 resbody r = {rbody*(1+0.01*abs(v(t1,t2)))*
+ (1+0.001*v(sub,r1)) }

.model resbody r tc1 = {-1.0e-3-1e-6*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 3.0e-6
+ tnom = 20
.model reshead r tc1 = -5e-4 tc2 = -1e-5 tnom = 30
.ends sky130_fd_pr__res_xhigh_po
