* start-up of the bandgap after a 1 us and a 100 us supply ramp
.param tramp=1u
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
xdut vdd 0 vref bandgap
cload vref 0 2p
.control
set wr_singlescale
set wr_vecnames
* a largest step of 200 ns is 1/40 of the start-up and 1/25 of the loop's
* period at its crossing; the truncation-error control takes shorter steps
* wherever the circuit moves
tran 10n 201u 0 200n
wrdata ramp_1us.txt v(vdd) v(vref)
alterparam tramp=100u
reset
tran 10n 300u 0 200n
wrdata ramp_100us.txt v(vdd) v(vref)
.endc
.end
