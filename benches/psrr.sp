bandgap supply rejection
xdut vdd 0 vref bandgap
vsup vdd 0 {vdd} ac 1

.control
* keepopinfo keeps the operating point that the ac solved for itself, and
* that point is checked. Nothing runs before it, so nothing seeds another point.
option keepopinfo
ac dec 20 10 100meg
setplot op1
let point = 0
let va = v(xdut.va)
let vb = v(xdut.vb)
let ve2 = v(xdut.ve2)
let vtop = v(xdut.vtop)
setscale point
set wr_singlescale
set wr_vecnames
wrdata operating.txt vref vdd va vb ve2 vtop

setplot ac1
let vref_re = real(v(vref))
let vref_im = imag(v(vref))
let vdd_re = real(v(vdd))
let vdd_im = imag(v(vdd))
wrdata psrr.txt vref_re vref_im vdd_re vdd_im
.endc
.end
