* compensation: gate capacitors from vg to vdd
.subckt ccomp vdd vss vg

* compensation
xmc_1 vdd vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20
xmc_2 vdd vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20
xmc_3 vdd vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20
xmc_4 vdd vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20
xmc_5 vdd vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20
xmc_6 vdd vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20

.ends ccomp
