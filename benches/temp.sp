bandgap reference over temperature
xdut vdd 0 vref bandgap
vsup vdd 0 {vdd}

.control
* Every point is powered up afresh, held for 20 us and read at the end of the
* hold. A .dc sweep in hsa mode can step onto points hundreds of volts outside
* the rails. Source stepping fails at about one point in 200 over the corners,
* can land on such points too, and can stop 0.5 mV short at low supply and
* -40 C. So the operating point is a 50 us power-up transient (optran with no
* Newton, gmin or source stepping), and the hold settles what it leaves. reset
* reloads the deck, so no earlier solution seeds a point, and the temperature
* and the optran settings are set after it. A point that cannot be held for
* 20 us ends the run before temp.txt is written.
let temperatures = vector(34) * 5 - 40
let swept_vref = vector(34)
let swept_vdd = vector(34)
let swept_va = vector(34)
let swept_vb = vector(34)
let swept_ve2 = vector(34)
let swept_vtop = vector(34)
* a drift left at -1 fails the post
let swept_drift = vector(34) * 0 - 1
let accepted = vector(34) * 0

let point = 0
while point < 34
  * a hold that fails leaves no plot, so the previous point's must not be current
  destroy all
  reset
  let now = temperatures[point]
  option temp = $&now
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
    echo error: no operating point held for 20 us at $&now C
    quit 1
  end
  let point = point + 1
end

* table
setplot new
let temperature = temperatures
let vref = swept_vref
let vdd = swept_vdd
let va = swept_va
let vb = swept_vb
let ve2 = swept_ve2
let vtop = swept_vtop
setscale temperature
set wr_singlescale
set wr_vecnames
wrdata temp.txt vref vdd va vb ve2 vtop
let drift = swept_drift
wrdata temp_settling.txt drift
.endc
.end
