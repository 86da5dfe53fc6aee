bandgap line sensitivity
xdut vdd 0 vref bandgap
vsup vdd 0 {vdd}

.control
* Every point is powered up afresh, held for 20 us and read at the end of the
* hold, as in temp.sp. reset reloads the deck and with it the source value, so
* the supply and the optran settings are set after it. A point that cannot be
* held for 20 us ends the run before line.txt is written.
let supplies = vector(10) * 0.04 + 1.62
let swept_vref = vector(10)
let swept_vdd = vector(10)
let swept_va = vector(10)
let swept_vb = vector(10)
let swept_ve2 = vector(10)
let swept_vtop = vector(10)
* a drift left at -1 fails the post
let swept_drift = vector(10) * 0 - 1
let accepted = vector(10) * 0

let point = 0
while point < 10
  * a hold that fails leaves no plot, so the previous point's must not be current
  destroy all
  reset
  let now = supplies[point]
  alter vsup dc = $&now
  * noinit keeps the initial solution of each hold out of the log
  option noinit
  optran 0 0 0 100n 50u 10u
  tran 100n 20u

  * every probed net over the whole hold
  if length(time) > 1 & length(v(vref)) = length(time) & length(v(vdd)) = length(time) & length(v(xdut.va)) = length(time) & length(v(xdut.vb)) = length(time) & length(v(xdut.ve2)) = length(time) & length(v(xdut.vtop)) = length(time)
    let last = length(time) - 1
    if time[last] > 19.99u
      * the span of vref over the last 10 us, judged by the post
      let window = time ge 10u
      let swept_drift[point] = vecmax(v(vref) - (1 - window) * 1k) - vecmin(v(vref) + (1 - window) * 1k)
      let swept_vref[point] = v(vref)[last]
      let swept_vdd[point] = v(vdd)[last]
      let swept_va[point] = v(xdut.va)[last]
      let swept_vb[point] = v(xdut.vb)[last]
      let swept_ve2[point] = v(xdut.ve2)[last]
      let swept_vtop[point] = v(xdut.vtop)[last]
      let accepted[point] = 1
    end
  end
  if accepted[point] = 0
    echo error: no operating point held for 20 us at $&now V
    quit 1
  end
  let point = point + 1
end

* table
setplot new
let supply = supplies
let vref = swept_vref
let vdd = swept_vdd
let va = swept_va
let vb = swept_vb
let ve2 = swept_ve2
let vtop = swept_vtop
setscale supply
set wr_singlescale
set wr_vecnames
wrdata line.txt vref vdd va vb ve2 vtop
let drift = swept_drift
wrdata line_settling.txt drift
.endc
.end
