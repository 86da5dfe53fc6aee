bandgap closed loop at tt, 1.8 V, operating point and temperature sweep
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/pnp_array.spice
.include ../../cells/res_array.spice
.include ../../cells/bandgap.spice

* source stepping only: gmin stepping can land on points where the res_xhigh_po
* body turns negative at hundreds of volts
.option noopiter gminsteps=0

vdd vdd 0 1.8
xdut vdd 0 vref bandgap

.control
save all @m.xdut.xm1_1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xm4_1.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xmt_1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmst_1.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xms_4.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmk_1.msky130_fd_pr__nfet_01v8[id]
op
let idd = -i(vdd)
let m1 = 8*@m.xdut.xm1_1.msky130_fd_pr__pfet_01v8_lvt[id]
let m4 = 4*@m.xdut.xm4_1.msky130_fd_pr__pfet_01v8_lvt[id]
let tail = 3*@m.xdut.xmt_1.msky130_fd_pr__nfet_01v8[id]
let startup = @m.xdut.xmst_1.msky130_fd_pr__nfet_01v8[id]
let pullup = @m.xdut.xms_4.msky130_fd_pr__pfet_01v8[id]
let kick = @m.xdut.xmk_1.msky130_fd_pr__nfet_01v8[id]
echo "hand op vref=$&v(vref) va=$&v(xdut.va) vb=$&v(xdut.vb) ve2=$&v(xdut.ve2) vtop=$&v(xdut.vtop)"
echo "hand op vg=$&v(xdut.vg) su=$&v(xdut.su) vt=$&v(xdut.vt) vbn=$&v(xdut.vbn) idd=$&idd"
echo "hand op m1=$&m1 m4=$&m4 tail=$&tail startup=$&startup pullup=$&pullup kick=$&kick"

dc temp -40 125 5
wrdata bandgap_temp.txt v(vref) v(xdut.vtop) i(vdd)
.endc
.end
