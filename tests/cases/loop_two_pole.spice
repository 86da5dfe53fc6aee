* two-pole gm-C loop: T0 = 1m (100k || 100k || 100meg) x 1m 20k, poles of 50k with 32n and 20k with 80p
.subckt bandgap vdd vss vref
xamp vg vin vss vss sky130_fd_pr__nfet_01v8_lvt
xstart vg vss vss vss sky130_fd_pr__nfet_01v8
rload vg vss 100k
ccomp vg vss 32n
gsecond vss vin vg vss 1m
rsecond vin vss 20k
csecond vin vss 80p
ebuffer vref vlevel vin vss 1
vlevel vlevel vss dc 0.483
.ends bandgap
