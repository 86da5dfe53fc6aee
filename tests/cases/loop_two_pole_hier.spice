* the same loop with the amplifier in a subcircuit and a mirror gate on vg
.subckt amplifier out in vss
xout out in vss vss sky130_fd_pr__nfet_01v8_lvt
.ends amplifier

.subckt bandgap vdd vss vref
xota vg vin vss amplifier
xstart vg vss vss vss sky130_fd_pr__nfet_01v8
xmirror vmirror vg vdd vdd sky130_fd_pr__pfet_01v8_lvt
rmirror vmirror vss 10k
rload vg vss 100k
ccomp vg vss 32n
gsecond vss vin vg vss 1m
rsecond vin vss 20k
csecond vin vss 80p
ebuffer vref vlevel vin vss 1
vlevel vlevel vss dc 0.483
.ends bandgap
