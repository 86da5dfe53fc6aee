bandgap reference over temperature
xdut vdd 0 vref bandgap
vsup vdd 0 {vdd}

.control
* each point is the end of a power-up transient, because a .dc sweep in hsa mode
* can step onto points hundreds of volts outside the rails; only node voltages
* are read, as the transient leaves source currents and noise unreliable
optran 0 0 0 100n 100u 10u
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
