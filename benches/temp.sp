bandgap reference over temperature
xdut vdd 0 vref bandgap
vsup vdd 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
dc temp -40 125 1
wrdata temp.txt v(vref)
.endc
.end
