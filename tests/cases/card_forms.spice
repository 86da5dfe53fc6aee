* every res_xhigh_po form that the card view rewrites, beside lines it leaves alone
.subckt strings a b c d vss
xr1 a n1 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xr2 n1 n2 vss sky130_fd_pr__res_xhigh_po_2p85 l=28 mult=2
XR3 n2 n3 vss SKY130_FD_PR__RES_XHIGH_PO_5P73 l = 40
xr4 n3 b vss sky130_fd_pr__res_xhigh_po w=1.41
+ l=12.5 ; generic form on two lines
xr5 b c vss sky130_fd_pr__res_high_po_2p85 l=28
rplain c d 10k
xm1 d a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends strings

.subckt pair a vss
xs a a a a vss strings
xr6 a vss vss sky130_fd_pr__res_xhigh_po_1p41 l=7
.ends pair
.end
