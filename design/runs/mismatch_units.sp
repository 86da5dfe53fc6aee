mirror and pair units at tt, 27 C, 40 mismatch samples
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm

* mirror branches of 8 units and pair halves of 6 units, biased as in the block
* at tt, 27 C, with a sense source on every unit
.subckt branch d g s
xu1 u1 g s s sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xu2 u2 g s s sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xu3 u3 g s s sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xu4 u4 g s s sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xu5 u5 g s s sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xu6 u6 g s s sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xu7 u7 g s s sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xu8 u8 g s s sky130_fd_pr__pfet_01v8_lvt w=4 l=20
vu1 u1 d 0
vu2 u2 d 0
vu3 u3 d 0
vu4 u4 d 0
vu5 u5 d 0
vu6 u6 d 0
vu7 u7 d 0
vu8 u8 d 0
.ends branch
vsp vdd 0 1.8
vgm gm 0 0.973
vd1 d1 0 0.699
vd2 d2 0 0.699
vd3 d3 0 0.669
xb1 d1 gm vdd branch
xb2 d2 gm vdd branch
xb3 d3 gm vdd branch

.subckt half d g s
xu1 u1 g s s sky130_fd_pr__nfet_01v8_lvt w=20 l=6
xu2 u2 g s s sky130_fd_pr__nfet_01v8_lvt w=20 l=6
xu3 u3 g s s sky130_fd_pr__nfet_01v8_lvt w=20 l=6
xu4 u4 g s s sky130_fd_pr__nfet_01v8_lvt w=20 l=6
xu5 u5 g s s sky130_fd_pr__nfet_01v8_lvt w=20 l=6
xu6 u6 g s s sky130_fd_pr__nfet_01v8_lvt w=20 l=6
vu1 d u1 0
vu2 d u2 0
vu3 d u3 0
vu4 d u4 0
vu5 d u5 0
vu6 d u6 0
.ends half
vgn gn 0 0.381
vn1 n1 0 0.5
vn2 n2 0 0.5
xh1 n1 gn 0 half
xh2 n2 gn 0 half

.control
let seed = 1
while seed <= 40
  setseed $&seed
  reset
  op
  echo "hand branches seed=$&seed p1=$&i(vd1) p2=$&i(vd2) p3=$&i(vd3) n1=$&i(vn1) n2=$&i(vn2)"
  foreach unit 1 2 3 4 5 6 7 8
    let p1 = i(v.xb1.vu$unit)
    let p2 = i(v.xb2.vu$unit)
    let p3 = i(v.xb3.vu$unit)
    echo "hand pfet seed=$&seed unit=$unit i1=$&p1 i2=$&p2 i3=$&p3"
  end
  foreach unit 1 2 3 4 5 6
    let n1 = i(v.xh1.vu$unit)
    let n2 = i(v.xh2.vu$unit)
    echo "hand nfet seed=$&seed unit=$unit i1=$&n1 i2=$&n2"
  end
  let seed = seed + 1
end
.endc
.end
