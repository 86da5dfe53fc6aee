* resistor strings of the bandgap core
.subckt res_array va vb ve2 vtop vref vss

* r2a
xr2a_1 va r2a_1 vss sky130_fd_pr__res_xhigh_po_2p85 l=28
xr2a_2 r2a_1 r2a_2 vss sky130_fd_pr__res_xhigh_po_2p85 l=28
xr2a_3 r2a_2 r2a_3 vss sky130_fd_pr__res_xhigh_po_2p85 l=28
xr2a_4 r2a_3 r2a_4 vss sky130_fd_pr__res_xhigh_po_2p85 l=28
xr2a_5 r2a_4 r2a_5 vss sky130_fd_pr__res_xhigh_po_2p85 l=28
xr2a_6 r2a_5 r2a_6 vss sky130_fd_pr__res_xhigh_po_2p85 l=28
xr2a_trim r2a_6 r2a_7 vss sky130_fd_pr__res_xhigh_po_2p85 l=19.5
xr2a_7 r2a_7 r2a_8 vss sky130_fd_pr__res_xhigh_po_2p85 l=28
xr2a_8 r2a_8 r2a_9 vss sky130_fd_pr__res_xhigh_po_2p85 l=28
xr2a_9 r2a_9 r2a_10 vss sky130_fd_pr__res_xhigh_po_2p85 l=28
xr2a_10 r2a_10 r2a_11 vss sky130_fd_pr__res_xhigh_po_2p85 l=28
xr2a_11 r2a_11 r2a_12 vss sky130_fd_pr__res_xhigh_po_2p85 l=28
xr2a_12 r2a_12 vss vss sky130_fd_pr__res_xhigh_po_2p85 l=28

* r2b
xr2b_1 vb r2b_1 vss sky130_fd_pr__res_xhigh_po_2p85 l=28
xr2b_2 r2b_1 r2b_2 vss sky130_fd_pr__res_xhigh_po_2p85 l=28
xr2b_3 r2b_2 r2b_3 vss sky130_fd_pr__res_xhigh_po_2p85 l=28
xr2b_4 r2b_3 r2b_4 vss sky130_fd_pr__res_xhigh_po_2p85 l=28
xr2b_5 r2b_4 r2b_5 vss sky130_fd_pr__res_xhigh_po_2p85 l=28
xr2b_6 r2b_5 r2b_6 vss sky130_fd_pr__res_xhigh_po_2p85 l=28
xr2b_trim r2b_6 r2b_7 vss sky130_fd_pr__res_xhigh_po_2p85 l=19.5
xr2b_7 r2b_7 r2b_8 vss sky130_fd_pr__res_xhigh_po_2p85 l=28
xr2b_8 r2b_8 r2b_9 vss sky130_fd_pr__res_xhigh_po_2p85 l=28
xr2b_9 r2b_9 r2b_10 vss sky130_fd_pr__res_xhigh_po_2p85 l=28
xr2b_10 r2b_10 r2b_11 vss sky130_fd_pr__res_xhigh_po_2p85 l=28
xr2b_11 r2b_11 r2b_12 vss sky130_fd_pr__res_xhigh_po_2p85 l=28
xr2b_12 r2b_12 vss vss sky130_fd_pr__res_xhigh_po_2p85 l=28

* r3
xr3_1 vb r3_1 vss sky130_fd_pr__res_xhigh_po_2p85 l=28
xr3_2 r3_1 ve2 vss sky130_fd_pr__res_xhigh_po_2p85 l=28

* r4a
xr4a_1 vtop r4a_1 vss sky130_fd_pr__res_xhigh_po_2p85 l=28
xr4a_2 r4a_1 vref vss sky130_fd_pr__res_xhigh_po_2p85 l=28

* r4b
xr4b_1 vref r4b_1 vss sky130_fd_pr__res_xhigh_po_2p85 l=28
xr4b_2 r4b_1 r4b_2 vss sky130_fd_pr__res_xhigh_po_2p85 l=28
xr4b_3 r4b_2 r4b_3 vss sky130_fd_pr__res_xhigh_po_2p85 l=28
xr4b_4 r4b_3 r4b_4 vss sky130_fd_pr__res_xhigh_po_2p85 l=28
xr4b_5 r4b_4 vss vss sky130_fd_pr__res_xhigh_po_2p85 l=28
* dummies
xdummy_1 vss vss vss sky130_fd_pr__res_xhigh_po_2p85 l=28
xdummy_2 vss vss vss sky130_fd_pr__res_xhigh_po_2p85 l=28
xdummy_3 vss vss vss sky130_fd_pr__res_xhigh_po_2p85 l=28
xdummy_4 vss vss vss sky130_fd_pr__res_xhigh_po_2p85 l=28
.ends res_array
