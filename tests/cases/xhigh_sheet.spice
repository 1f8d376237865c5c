* xhigh_sheet: sheet resistance of a resistor corner in the kit's manner
.param sw_sky130_fd_pr__res_xhigh_po_rs = {1500.0+corner_factor*250.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)
