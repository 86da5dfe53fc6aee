single devices of the bandgap at one process corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/pnp_array.spice
.param trim=19.5

* mirror unit, source at 1.8 V, drain at 1.0 V
vsp sp 0 1.8
vgp gp 0 1.0
vdp dp 0 1.0
xmp dp gp sp sp sky130_fd_pr__pfet_01v8_lvt w=4 l=20

* input pair unit, body at source
vgn gn 0 0.3
vdn dn 0 0.5
xmn dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=6

* tail unit
vgt gt 0 0.6
vdt dt 0 0.3
xmt dt gt 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2

* q1 alone and the 24 units of q2, each side at 2 uA
ie1 0 e1 2u
ie2 0 e2 2u
xpnp e1 e2 0 pnp_array

* resistor unit and trim segment at 2 uA
ir1 0 r1 2u
xr1 r1 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=28
ir2 0 r2 2u
xr2 r2 0 0 sky130_fd_pr__res_xhigh_po_2p85 l={trim}

.control
foreach celsius -40 27 125
  option temp=$celsius

  dc vgp 1.4 0.4 -0.002
  let id = i(vdp)
  let gmid = -deriv(id)/id
  meas dc vg find v(gp) when id=0.6e-6
  meas dc gmid_p find gmid when id=0.6e-6
  let vsg = 1.8 - vg
  set vsg = "$&vsg" gmid_p = "$&gmid_p"

  dc vgn 0 0.6 0.002
  let id = -i(vdn)
  let gmid = deriv(id)/id
  meas dc vgs find v(gn) when id=0.3e-6
  meas dc gmid_n find gmid when id=0.3e-6
  set vgs_n = "$&vgs" gmid_n = "$&gmid_n"

  dc vgt 0.3 1.0 0.002
  let id = -i(vdt)
  meas dc vgs find v(gt) when id=1.2e-6
  set vgs_tail = "$&vgs"

  op
  let dveb = v(e1) - v(e2)
  let r_unit = v(r1)/2u
  let r_trim = v(r2)/2u
  echo "hand device temp=$celsius vsg=$vsg gmid_p=$gmid_p vgs_n=$vgs_n gmid_n=$gmid_n vgs_tail=$vgs_tail"
  echo "hand device temp=$celsius veb1=$&v(e1) dveb=$&dveb r_unit=$&r_unit r_trim=$&r_trim"
end
.endc
.end
