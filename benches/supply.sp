bandgap supply current
xdut vdd 0 vref bandgap
vsup vdd 0 {vdd}

.control
op
let idd = -i(vsup)*1e6
print idd
.endc
.end
