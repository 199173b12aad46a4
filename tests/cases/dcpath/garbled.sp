* an instance line with a model and nothing else
.subckt holdamp vdd vss inp inn out ibias
XRC_1 sky130_fd_pr__res_xhigh_po_0p35
.ends holdamp
