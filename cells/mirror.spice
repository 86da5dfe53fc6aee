* mirror: M1 to M4 and the amplifier load, every unit a pfet_01v8_lvt
.subckt mirror vdd vss vg va vb vtop vd vbn

* mirrors
xm1_1 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xm1_2 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xm1_3 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xm1_4 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xm1_5 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xm1_6 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xm1_7 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xm1_8 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xm2_1 vb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xm2_2 vb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xm2_3 vb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xm2_4 vb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xm2_5 vb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xm2_6 vb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xm2_7 vb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xm2_8 vb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xm3_1 vtop vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xm3_2 vtop vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xm3_3 vtop vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xm3_4 vtop vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xm3_5 vtop vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xm3_6 vtop vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xm3_7 vtop vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xm3_8 vtop vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xm4_1 vbn vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xm4_2 vbn vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xm4_3 vbn vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xm4_4 vbn vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20

* amplifier
xmla_1 vd vd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xmla_2 vd vd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xmla_3 vd vd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xmlb_1 vg vd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xmlb_2 vg vd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xmlb_3 vg vd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20

.ends mirror
