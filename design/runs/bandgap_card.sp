bandgap closed loop at tt, 1.8 V, res_xhigh_po body with the tempco of its model card, trim of r2 swept
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/pnp_array.spice
.include res_array_card.spice
.include ../../cells/bandgap.spice
.param trim=19.5

* res_xhigh_po_2p85 with its body as a plain resistor, so that ngspice applies
* the card's tc1 and tc2, which it drops from the kit's voltage-dependent body.
* The voltage coefficients and the parasitic capacitors are left out.
.subckt res_xhigh_po_2p85_card r0 r1 sub l=1
.param w=2.85 leff={l-0.0592} weff={w-0.056+2*sw_polycd}
+ rhead={188.2/(weff-0.0672*max(0.69-w,0)+1.41)*sw_poly_head_res}
+ rbody={sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}
rend1 r0 t1 reshead r={rhead}
rend2 t2 r1 reshead r={rhead}
rbody t1 t2 resbody r={rbody}
.model resbody r tc1={-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2=2.7e-6 tnom=25
.model reshead r tc1=-4.3e-4 tc2=-1.3e-5 tnom=25
.ends res_xhigh_po_2p85_card

* the solver options of bandgap_trim.sp, so the two views differ in the resistors alone
.option noopiter gminsteps=0

vdd vdd 0 1.8
xdut vdd 0 vref bandgap

.control
foreach length 12 16 19.5 22 26.5
  alterparam trim=$length
  reset
  dc temp -40 125 5
  wrdata bandgap_card_$length v(vref)
end
.endc
.end
