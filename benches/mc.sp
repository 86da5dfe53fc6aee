bandgap reference, one mismatch sample
xdut vdd 0 vref bandgap
vsup vdd 0 {vdd}

.control
op
let vref = v(vref)
print vref
.endc
.end
