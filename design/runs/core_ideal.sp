bandgap core with an ideal amplifier, trim of r2 swept
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/pnp_array.spice
.include res_array_trim.spice
.param trim=19.5 celsius=27
.option temp={celsius}

* at the default reltol the top of R4 scatters by up to 0.3 mV between points
.option reltol=1e-6

* amplifier of gain v(gain), mirrors of 1 uA/V
vgain gain 0 1e5
bamp vg 0 v=v(gain)*v(vin,vb)
voff va vin dc 0
gm1 0 ia vg 0 1u
gm2 0 ib vg 0 1u
gm3 0 itop vg 0 1u
vm1 ia va dc 0
vm2 ib vb dc 0
vm3 itop vtop dc 0

* core
vq1 va e1 dc 0
vq2 ve2 e2 dc 0
xpnp e1 e2 0 pnp_array
xres va vb ve2 vtop vref 0 res_array

* the ideal loop also rests at zero current, so node A is fed until Q1 conducts
bstart 0 va i=0.5u*max(0, 1 - i(vq1)/0.2u)
.param va0={0.698 - 1.8m*(celsius - 27)}
.nodeset v(va)={va0} v(vb)={va0} v(ve2)={va0 - 0.2767m*(celsius + 273.15)} v(vg)=4.75

.control
* offset gain at the design trim, before the sweep moves it
dc vgain 1e3 1e5 2.475e4 voff -1m 1m 1m
let step = v(va,vb)[14] - v(va,vb)[4]
let top = (v(vtop)[14] - v(vtop)[4])/step
let tap = (v(vref)[14] - v(vref)[4])/step
echo "hand core_offset temp=27 vtop_slope=$&top vref_slope=$&tap"

foreach length 12 16 19.5 20 22 24 26.5 28 32
  alterparam trim=$length

  * Newton from a cold start often fails at a gain of 1e5, so every point is
  * reached by stepping the gain up from 1e3 in the inner sweep
  alterparam celsius=-40
  reset
  dc vgain 1e3 1e5 2.475e4 temp -40 125 5
  let r4 = v(vtop)/i(vm3)
  let point = 4
  while point < length(r4)
    let celsius = -40 + (point - 4)
    let top = v(vtop)[point]
    let r = r4[point]
    let q2 = i(vq2)[point]
    echo "hand core trim=$length temp=$&celsius vtop=$&top r4=$&r iq2=$&q2"
    let point = point + 5
  end

  alterparam celsius=27
  reset
  dc vgain 1e3 1e5 2.475e4
  let node_a = v(va)[4]
  let node_b = v(vb)[4]
  let emitter = v(ve2)[4]
  let top = v(vtop)[4]
  let tap = v(vref)[4]
  let branch = i(vm1)[4]
  let q1 = i(vq1)[4]
  let q2 = i(vq2)[4]
  let r4 = top/i(vm3)[4]
  echo "hand core_room trim=$length va=$&node_a vb=$&node_b ve2=$&emitter vtop=$&top vref=$&tap"
  echo "hand core_room trim=$length ibranch=$&branch iq1=$&q1 iq2=$&q2 r4=$&r4"
end
.endc
.end
