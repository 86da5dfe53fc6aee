bandgap reference, one mismatch sample from a lone op
xdut vdd 0 vref bandgap
vsup vdd 0 {vdd}

.control
op
print vref
let point = 0
let va = v(xdut.va)
let vb = v(xdut.vb)
let ve2 = v(xdut.ve2)
let vtop = v(xdut.vtop)
setscale point
set wr_singlescale
set wr_vecnames
wrdata operating.txt vref vdd va vb ve2 vtop
.endc
.end
