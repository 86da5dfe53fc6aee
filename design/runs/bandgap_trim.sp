bandgap closed loop at tt, 1.8 V, trim of r2 swept
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/pnp_array.spice
.include res_array_trim.spice
.include ../../cells/bandgap.spice
.param trim=19.5

* source stepping only: gmin stepping can land on points where the res_xhigh_po
* body turns negative at hundreds of volts
.option noopiter gminsteps=0

vdd vdd 0 1.8
xdut vdd 0 vref bandgap

.control
foreach length 16 19.5 22 24 26 26.5 28 30
  alterparam trim=$length
  reset
  dc temp -40 125 5
  wrdata bandgap_trim_$length v(vref)
end
.endc
.end
