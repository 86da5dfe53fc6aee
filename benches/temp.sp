bandgap reference over temperature
xdut vdd 0 vref bandgap
vsup vdd 0 {vdd}

.control
dc temp -40 125 5
let temperature = "temp-sweep"
let va = v(xdut.va)
let vb = v(xdut.vb)
let ve2 = v(xdut.ve2)
let vtop = v(xdut.vtop)
setscale temperature
set wr_singlescale
set wr_vecnames
wrdata temp.txt vref vdd va vb ve2 vtop
.endc
.end
