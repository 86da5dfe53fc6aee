bandgap line sensitivity
xdut vdd 0 vref bandgap
vsup vdd 0 {vdd}

.control
dc vsup 1.62 1.98 0.04
let supply = "v-sweep"
let va = v(xdut.va)
let vb = v(xdut.vb)
let ve2 = v(xdut.ve2)
let vtop = v(xdut.vtop)
setscale supply
set wr_singlescale
set wr_vecnames
wrdata line.txt vref vdd va vb ve2 vtop
.endc
.end
