* start-up: kick vg low until va sits a PNP turn-on above ve2
.subckt startup vdd vss vg va ve2 vbn

* start-up
xms_1 ms1 vbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20
xms_2 ms2 vbn ms1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20
xms_3 ms3 vbn ms2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20
xms_4 su vbn ms3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20
xmsa_1 su va vsc vsc sky130_fd_pr__nfet_01v8_lvt w=4 l=2
xmse_1 vsd ve2 vsc vsc sky130_fd_pr__nfet_01v8_lvt w=4 l=2
xmse_2 vsd ve2 vsc vsc sky130_fd_pr__nfet_01v8_lvt w=4 l=2
xmse_3 vsd ve2 vsc vsc sky130_fd_pr__nfet_01v8_lvt w=4 l=2
xmsd_1 vsd vsd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
xmso_1 su vsd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
xmst_1 vsc vbn vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=2
xmk_1 vg su vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20

.ends startup
