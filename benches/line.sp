bandgap line sensitivity
xdut vdd 0 vref bandgap
vsup vdd 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
dc vsup 1.62 1.98 0.01
wrdata line.txt v(vref)
.endc
.end
