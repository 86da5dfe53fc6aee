bandgap reference, one mismatch sample
xdut vdd 0 vref bandgap
vsup vdd 0 {vdd}

.control
* The sample is powered up by a 50 us optran ramp and held for 20 us, as every
* point of temp.sp. A lone op by source stepping lands about one sample in
* 200 on a point outside the rails, on a false point inside them or on an
* ngspice error. A hold that fails ends the run before operating.txt is written.
let held_vref = 0
let held_vdd = 0
let held_va = 0
let held_vb = 0
let held_ve2 = 0
let held_vtop = 0
* a drift left at -1 fails the post
let held_drift = -1
let accepted = 0

* noinit keeps the initial solution of the hold out of the log
option noinit
optran 0 0 0 100n 50u 10u
tran 100n 20u

* every probed net over the whole hold
if length(time) > 1 & length(v(vref)) = length(time) & length(v(vdd)) = length(time) & length(v(xdut.va)) = length(time) & length(v(xdut.vb)) = length(time) & length(v(xdut.ve2)) = length(time) & length(v(xdut.vtop)) = length(time)
  let last = length(time) - 1
  if time[last] > 19.99u
    * the span of vref over the last 10 us, judged by the post
    let window = time ge 10u
    let held_drift = vecmax(v(vref) - (1 - window) * 1k) - vecmin(v(vref) + (1 - window) * 1k)
    let held_vref = v(vref)[last]
    let held_vdd = v(vdd)[last]
    let held_va = v(xdut.va)[last]
    let held_vb = v(xdut.vb)[last]
    let held_ve2 = v(xdut.ve2)[last]
    let held_vtop = v(xdut.vtop)[last]
    let accepted = 1
  end
end
if accepted = 0
  echo error: no operating point held for 20 us
  quit 1
end

* table
setplot new
let point = 0
let vref = held_vref
let vdd = held_vdd
let va = held_va
let vb = held_vb
let ve2 = held_ve2
let vtop = held_vtop
print vref
setscale point
set wr_singlescale
set wr_vecnames
wrdata operating.txt vref vdd va vb ve2 vtop
let drift = held_drift
wrdata mc_settling.txt drift
.endc
.end
