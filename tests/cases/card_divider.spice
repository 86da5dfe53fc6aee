* vref from a divider whose top holds one res_xhigh_po segment, 20 uA and 0.483 V at 25 C
.subckt bandgap vdd vss vref
rtop vdd top 55.78k
xsegment top vref vss sky130_fd_pr__res_xhigh_po_2p85 l=14
rbottom vref vss 24.15k
rva va vss 1k
rvb vb vss 1k
rve2 ve2 vss 1k
rvtop vtop vss 1k
.ends bandgap
