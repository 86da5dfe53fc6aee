bandgap closed loop at tt, 27 C, 1.8 V, 40 mismatch samples
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../../cells/pnp_array.spice
.include ../../cells/res_array.spice
.include ../../cells/bandgap.spice

* source stepping only: gmin stepping can land on points where the res_xhigh_po
* body turns negative at hundreds of volts
.option noopiter gminsteps=0

vdd vdd 0 1.8
xdut vdd 0 vref bandgap

.control
let seed = 1
while seed <= 40
  setseed $&seed
  reset
  op
  echo "hand mc seed=$&seed vref=$&v(vref) va=$&v(xdut.va) vb=$&v(xdut.vb)"
  let seed = seed + 1
end
.endc
.end
