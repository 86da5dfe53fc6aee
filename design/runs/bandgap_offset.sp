bandgap closed loop at tt, 27 C, 1.8 V, source in series with the amplifier input
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/pnp_array.spice
.include ../../cells/res_array.spice
.include bandgap_offset.spice

* source stepping only: gmin stepping can land on points where the res_xhigh_po
* body turns negative at hundreds of volts
.option noopiter gminsteps=0

vdd vdd 0 1.8
voff va vin dc 0
xdut vdd 0 vref va vin bandgap

.control
dc voff -1m 1m 1m
let top = (v(xdut.vtop)[2] - v(xdut.vtop)[0])/2m
let tap = (v(vref)[2] - v(vref)[0])/2m
let dv = v(va,xdut.vb)[2] - v(va,xdut.vb)[0]
echo "hand offset vtop_slope=$&top vref_slope=$&tap dvab=$&dv"
.endc
.end
