* error amplifier: the input pair in its own p-well at the common source, the tail and its bias
.subckt ota vdd vss vg va vb vd vbn

* amplifier
xmia_1 vg va vt vt sky130_fd_pr__nfet_01v8_lvt w=20 l=6
xmia_2 vg va vt vt sky130_fd_pr__nfet_01v8_lvt w=20 l=6
xmia_3 vg va vt vt sky130_fd_pr__nfet_01v8_lvt w=20 l=6
xmia_4 vg va vt vt sky130_fd_pr__nfet_01v8_lvt w=20 l=6
xmia_5 vg va vt vt sky130_fd_pr__nfet_01v8_lvt w=20 l=6
xmia_6 vg va vt vt sky130_fd_pr__nfet_01v8_lvt w=20 l=6
xmib_1 vd vb vt vt sky130_fd_pr__nfet_01v8_lvt w=20 l=6
xmib_2 vd vb vt vt sky130_fd_pr__nfet_01v8_lvt w=20 l=6
xmib_3 vd vb vt vt sky130_fd_pr__nfet_01v8_lvt w=20 l=6
xmib_4 vd vb vt vt sky130_fd_pr__nfet_01v8_lvt w=20 l=6
xmib_5 vd vb vt vt sky130_fd_pr__nfet_01v8_lvt w=20 l=6
xmib_6 vd vb vt vt sky130_fd_pr__nfet_01v8_lvt w=20 l=6
xmt_1 vt vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
xmt_2 vt vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
xmt_3 vt vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
xmb_1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
xmb_2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2

.ends ota
