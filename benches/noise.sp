bandgap output noise
xdut vdd 0 vref bandgap
vsup vdd 0 {vdd} ac 1

* resistor body noise
* The kit models the res_xhigh_po body as a behavioural resistor, which ngspice
* makes a noiseless B source. Each string gets the thermal noise of its body
* back from a plain resistor held at 0 V, whose current is copied across the
* string, so no DC current is added. The injector is flat over temperature, as
* ngspice drops the card's tempco from the body it stands in for. The card view
* of the resistors is simulated by benches/card.py.
.func xhigh_body(width, length) {sw_sky130_fd_pr__res_xhigh_po_rs*(length-0.0592)/(width-0.056+2*sw_polycd)}

.subckt body_noise a b rbody=1
rbody tap 0 r={rbody}
vsense tap 0 0
fcopy a b vsense 1
.ends body_noise

* one injector across each string of the sizing that the flow built, written
* by kaygap netlist beside the schematic
.include $ROOT/build/cells/body_noise.spice

.control
* keepopinfo keeps the operating point that .noise solved for itself, and
* that point is checked. Nothing runs before it, so nothing seeds another point.
option keepopinfo
noise v(vref) vsup dec 20 10 1meg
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

setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
