oscillator and reference start-up from supply ramps of 10 us and 1 ms
.include ../netlist/core.spice
.include ../netlist/osc32k.spice

.param vdd=1.8 ramp=10u
vsupply supply 0 pwl 0 0 {ramp} {vdd}
rsupply supply vdd 100

xosc vdd 0 cp0 cp1 cp2 cp3 cp4 cc0 cc1 cc2 cc3 cc4 cr clk osc32k
cload clk 0 10f
rcr cr 0 10k

* code 13 on both strings
rcp0 vdd cp0 10k
rcp1 0 cp1 10k
rcp2 vdd cp2 10k
rcp3 vdd cp3 10k
rcp4 0 cp4 10k
rcc0 vdd cc0 10k
rcc1 0 cc1 10k
rcc2 vdd cc2 10k
rcc3 vdd cc3 10k
rcc4 0 cc4 10k

.control
save v(vdd) v(clk) v(xosc.rtop)
set first_worst = 0
set settle_worst = 0
set clk_found = 1

foreach ramp 10u 1m
  alterparam ramp=$ramp
  reset
  tran 0.1u 3m 0 1u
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

if $clk_found = 1
  let first_cycle_us = $first_worst
  print first_cycle_us
end
let ref_settle_us = $settle_worst
print ref_settle_us
.endc
.end
