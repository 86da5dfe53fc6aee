* pnp array of the bandgap core, without the shorted dummies of the outer ring
.subckt pnp_array e1 e2 vss
xq1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_1 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_2 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_3 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_4 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_5 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_6 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_7 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_8 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_9 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_10 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_11 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_12 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_13 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_14 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_15 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_16 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_17 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_18 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_19 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_20 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_21 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_22 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_23 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_24 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends pnp_array
