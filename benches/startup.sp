oscillator and reference start-up from supply ramps of 10 us and 1 ms, and re-arm after vbn is pulled low
.include ../netlist/core.spice
.include ../netlist/osc32k.spice

.param vdd=1.8 ramp=10u pull=0
vsupply supply 0 pwl 0 0 {ramp} {vdd}
rsupply supply vdd 100

xosc vdd 0 cp0 cp1 cp2 cp3 cp4 cc0 cc1 cc2 cc3 cc4 cr clk osc32k
cload clk 0 10f
rcr cr 0 10k

* bench switch on vbn inside the core, on from 1 ms to 1.001 ms when pull is 1
vpull pull_drive 0 pwl 0 0 1m 0 1.00001m {pull*vdd} 1.001m {pull*vdd} 1.00101m 0
rpull pull_drive pull_gate 10k
xpull xosc.xcore.vbn pull_gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nominal code cp = 26, cc = 13
rcp0 0 cp0 10k
rcp1 vdd cp1 10k
rcp2 0 cp2 10k
rcp3 vdd cp3 10k
rcp4 vdd cp4 10k
rcc0 vdd cc0 10k
rcc1 0 cc1 10k
rcc2 vdd cc2 10k
rcc3 vdd cc3 10k
rcc4 0 cc4 10k

* Maximum step 250 ns: at 1 us the extracted core at ff_hot, 0 C, stalled after about 400 us
* with clk held near 1.45 V, while 250 ns and 100 ns agree within 1 us on every figure.
.control
save v(vdd) v(clk) v(xosc.rtop)
set wr_vecnames
set first_worst = 0
set settle_worst = 0
set clk_found = 1

foreach ramp 10u 1m
  alterparam ramp=$ramp
  reset
  tran 0.1u 3m 0 250n
  wrdata startup_{$ramp}.txt v(vdd) v(clk) v(xosc.rtop)
  meas tran t_supply when v(vdd)=1.618 rise=1
  set supply_time = "$&t_supply"
  let last = length(time) - 1
  let half = v(vdd)[last]/2

  * end of the first full clk cycle after the supply reaches 1.62 v
  let above = v(clk) gt half
  let rising = above[1,last] and not above[0,last-1] and (time[1,last] gt t_supply)
  if vecmax(rising)*mean(rising)*length(rising) > 1.5
    meas tran clk_rise2 when v(clk)=$&half rise=2 from=$&t_supply
    let first_us = (clk_rise2 - t_supply)*1e6
    if first_us > $first_worst
      set first_worst = "$&first_us"
    end
  else
    set clk_found = 0
  end

  * rtop carries the reference current into a fixed resistance. Its ripple at each
  * reset is removed by a sliding average over two nominal periods (61 us).
  linearize v(xosc.rtop)
  let points = length(time)
  let width = floor(61u/(time[1] - time[0]) + 0.5)
  let final = points - 1
  let first = final - width
  let running = avg(v(xosc.rtop))*(vector(points) + 1)
  let smooth = (running[width,final] - running[0,first])/width
  let smooth_time = time[width,final]
  let settled = smooth[length(smooth) - 1]
  let outside = abs(smooth - settled) gt 0.05*settled
  let settle_us = (vecmax(smooth_time*outside) - $supply_time)*1e6
  if settle_us < 0
    let settle_us = 0
  end
  if settle_us > $settle_worst
    set settle_worst = "$&settle_us"
  end
end

* re-arm: 10 us ramp, vbn pulled to vss for 1 us once clk runs
alterparam ramp=10u
alterparam pull=1
reset
tran 0.1u 4.5m 0 250n
let last = length(time) - 1
let half = v(vdd)[last]/2
let above = v(clk) gt half
let rising = above[1,last] and not above[0,last-1]
let pull_start = 1m
let release = 1.001m + 5n
let before = rising and (time[1,last] gt pull_start - 200u) and (time[1,last] lt pull_start)
let after = rising and (time[1,last] gt release)

* clk must run before the pull and still run at the end, so that the last few
* cycles of a dying reference are not taken for a re-arm
let late = rising and (time[1,last] gt time[last] - 200u)
set rearm_found = 0
if vecmax(before)*mean(before)*length(before) > 1.5
  if vecmax(after)*mean(after)*length(after) > 1.5
    if vecmax(late)*mean(late)*length(late) > 1.5
      set rearm_found = 1
    end
  end
end

if $clk_found = 1
  let first_cycle_us = $first_worst
  print first_cycle_us
end
let ref_settle_us = $settle_worst
print ref_settle_us
if $rearm_found = 1
  meas tran clk_rerise2 when v(clk)=$&half rise=2 from=$&release
  let rearm_us = (clk_rerise2 - release)*1e6
  print rearm_us
end
.endc
.end
