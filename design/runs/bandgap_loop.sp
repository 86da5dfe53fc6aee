bandgap closed loop at tt, 27 C, 1.8 V, loop gain at the amplifier output
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/pnp_array.spice
.include ../../cells/res_array.spice
.include bandgap_loop.spice

* source stepping only: gmin stepping can land on points where the res_xhigh_po
* body turns negative at hundreds of volts
.option noopiter gminsteps=0

vdd vdd 0 1.8
* the split copy brings out the mirror gates (vg) and the amplifier output (vgx)
xdut vdd 0 vref y x bandgap

* Tian's method: voltage and current injection at the break
vi x y dc 0 ac 0
ii 0 x dc 0 ac 0

.control
save all @m.xdut.xmia_1.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xdut.xmc_1.msky130_fd_pr__pfet_01v8_lvt[cgg]
+ @m.xdut.xm1_1.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xdut.xm1_1.msky130_fd_pr__pfet_01v8_lvt[gm]
op
let cpair = 6*@m.xdut.xmia_1.msky130_fd_pr__nfet_01v8_lvt[cgg]
let ccomp = 6*@m.xdut.xmc_1.msky130_fd_pr__pfet_01v8_lvt[cgg]
let cmirror = 28*@m.xdut.xm1_1.msky130_fd_pr__pfet_01v8_lvt[cgg]
let gm_mirror = 8*@m.xdut.xm1_1.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "hand loop_op vref=$&v(vref) cpair=$&cpair ccomp=$&ccomp cmirror=$&cmirror gm_mirror=$&gm_mirror"

alter vi acmag=1
ac dec 20 10 100meg
alter vi acmag=0
alter ii acmag=1
ac dec 20 10 100meg

let d = 2*(ac1.i(vi)*ac2.v(x) - ac1.v(x)*ac2.i(vi)) + ac1.v(x) + ac2.i(vi)
let loop = -1/(1 - 1/d)
let gain = db(loop)
let phase = 180/pi*cph(loop)
meas ac unity when gain=0 fall=1
meas ac phase_unity find phase when gain=0 fall=1
meas ac gain_10 find gain at=10
meas ac phase_10 find phase at=10
meas ac gain_1k find gain at=1e3
echo "hand loop unity=$&unity phase_unity=$&phase_unity gain_10=$&gain_10 phase_10=$&phase_10 gain_1k=$&gain_1k"
.endc
.end
