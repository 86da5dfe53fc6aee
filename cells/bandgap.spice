* current-mode bandgap reference, N = 24, vref from a tap of R4
* drawn flat for the runs of the hand calculation; kaygap netlist writes the same devices as the
* subcells of cells/mirror.spice, ota.spice, ccomp.spice and startup.spice
.subckt bandgap vdd vss vref

* core
xpnp va ve2 vss pnp_array
xres va vb ve2 vtop vref vss res_array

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

* error amplifier, vb on the diode side
xmla_1 vd vd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xmla_2 vd vd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xmla_3 vd vd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xmlb_1 vg vd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xmlb_2 vg vd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xmlb_3 vg vd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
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

* compensation
xmc_1 vdd vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20
xmc_2 vdd vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20
xmc_3 vdd vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20
xmc_4 vdd vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20
xmc_5 vdd vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20
xmc_6 vdd vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20

* start-up: kick vg low until va sits a PNP turn-on above ve2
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

.ends bandgap
