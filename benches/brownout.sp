oscillator restart after supply dips, forced start-up charge and a latch started at mid-rail
.include ../netlist/core.spice
.include ../netlist/osc32k.spice

.param vdd=1.8 vlow=0 tdip=400u tfall=10n hold=200u trise=10n held=0 vheld=0.5 midrail=0
.param tmid=20u
vsupply supply 0 pwl 0 0 10u {vdd} {tdip} {vdd} {tdip+tfall} {vlow} {tdip+tfall+hold} {vlow}
+ {tdip+tfall+hold+trise} {vdd}
rsupply supply vdd 100

xdut vdd 0 cp0 cp1 cp2 cp3 cp4 cc0 cc1 cc2 cc3 cc4 cr clk osc32k
cload clk 0 10f
rcr cr 0 10k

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

.model bench_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

* start-up charge held at vheld through the dip when held is 1
vheld_level heldlevel 0 {vheld}
vheld_gate heldgate 0 pwl 0 0 {tdip} 0 {tdip+1n} {held} {tdip+tfall+hold} {held} {tdip+tfall+hold+1n} 0
sheld xdut.xcore.xref_s heldlevel heldgate 0 bench_switch

* rst, hold, clk and rsw held at mid-rail from power-up to tmid when midrail is 1
vmid_level midlevel 0 {vdd/2}
vmid_gate midgate 0 pwl 0 {midrail} {tmid} {midrail} {tmid+1n} 0
smid_rst xdut.xcore.rst midlevel midgate 0 bench_switch
smid_hold xdut.xcore.xbuf_hold midlevel midgate 0 bench_switch
smid_clk clk midlevel midgate 0 bench_switch
smid_rsw xdut.xcore.rsw midlevel midgate 0 bench_switch

* the reset pulse needs the 10 ns step
.option reltol=1e-5
.control
save v(vdd) v(clk) v(xdut.rtop)
* number of ones in a 0/1 vector; rounded, since the mean times the length can fall just under
* a whole number, and vector() would then give one element too few
define ones(x) floor(mean(x)*length(x) + 0.5)
set found = 1
set recovery_worst = 0
set settle_worst = 0
* the period and rtop before the dip live in the const plot, which every run keeps, since a
* string holds only six digits
let period_before = 0
let rtop_before = 0

foreach case 1 2 3 4 5 6 7 8
  let vlow = 0
  let tdip = 400u
  let tfall = 10n
  let hold = 200u
  let trise = 10n
  let held = 0
  let vheld = 0.5
  let midrail = 0
  let tmid = 20u
  set name = dip0
  if $case = 1
    set name = dip600
    let vlow = 0.6
  end
  if $case = 2
    set name = dip300
    let vlow = 0.3
  end
  if $case = 4
    set name = held500
    let held = 1
  end
  if $case = 5
    set name = held1000
    let held = 1
    let vheld = 1.0
  end
  if $case = 6
    set name = slow
    let tfall = 500u
    let hold = 100u
    let trise = 500u
  end
  if $case = 7
    set name = midrail
    let midrail = 1
    let tdip = 10m
  end
  * a short dip that once left the mirrors and M1 starved together
  if $case = 8
    set name = dip600_1u
    let vlow = 0.6
    let hold = 1u
  end
  alterparam vlow=$&vlow
  alterparam tdip=$&tdip
  alterparam tfall=$&tfall
  alterparam hold=$&hold
  alterparam trise=$&trise
  alterparam held=$&held
  alterparam vheld=$&vheld
  alterparam midrail=$&midrail
  reset

  * supply return to 1.62 v, or the release of the mid-rail nodes
  if midrail = 1
    let t_nominal = tmid
  else
    let t_nominal = tdip + tfall + hold + trise
  end
  let stop = t_nominal + 3.1m

  * The run pauses 0.7 ms after the return and ends there once clk has held its period
  * for 0.5 ms. Otherwise it resumes to 3.1 ms after the return.
  let check = t_nominal + 0.7m
  delete all
  stop when time > $&check
  tran 10n $&stop 0 10n

  let pass = 0
  while pass < 2
    let last = length(time) - 1
    let half = v(vdd)[last]/2
    let above = v(clk) gt half
    let rising = above[1,last] and not above[0,last-1]
    * each rising edge's time, interpolated between the samples either side of the crossing;
    * the denominator is 1 where there is no edge
    let clk_before = v(clk)[0,last-1]
    let clk_after = v(clk)[1,last]
    let step = time[1,last] - time[0,last-1]
    let crossing = time[0,last-1] + (half - clk_before)*step/(rising*(clk_after - clk_before) + (1 - rising))
    if midrail = 1
      let t_return = tmid
    else
      meas tran t_return when v(vdd)=1.618 rise=1 from=$&tdip
      let before = rising and (time[0,last-1] gt tdip - 200u) and (time[1,last] lt tdip)
      let count_before = ones(before)
      if count_before > 2.5
        * edge times from the same vectors that counted them
        let candidates = before*crossing + (1 - before)*1e3
        let edge_first = vecmin(candidates)
        let edge_final = vecmax(before*crossing)
        let period = (edge_final - edge_first)/(count_before - 1)
        let window_start = tdip - 2*period
        meas tran rtop_mean avg v(xdut.rtop) from=$&window_start to=$&tdip
        set origin = $curplot
        setplot const
        let period_before = {$origin}.period
        let rtop_before = {$origin}.rtop_mean
        setplot $origin
      else
        set found = 0
      end
    end

    * clk edges after the return, counted and timed from the same vectors, and the last period
    * outside 1% of the period before. An edge counts when the sample before it lies after
    * the return.
    let after = rising and (time[0,last-1] gt t_return)
    let count = ones(after)
    let recovered = 0
    let steady = 0
    if count > 4.5
      * the k-th edge is the earliest candidate left; each one taken is moved out of reach
      let candidates = after*crossing + (1 - after)*1e3
      let edges = vector(count)
      let k = 0
      while k < count
        let edges[k] = vecmin(candidates)
        let candidates = candidates + (candidates le edges[k])*1e3
        let k = k + 1
      end
      let last_bad = 0
      let k = 1
      while k < count
        if abs((edges[k] - edges[k - 1])/const.period_before - 1) > 0.01
          let last_bad = k
        end
        let k = k + 1
      end

      * three good periods after the restart, and clk still running at the end
      if last_bad < count - 3.5
        if edges[count - 1] > time[last] - 3*const.period_before
          let recovered = 1
          let recovery_us = (edges[last_bad] - t_return)*1e6
          let steady = time[last] - edges[last_bad]
        end
      end
    end

    let pass = pass + 1
    if pass = 1
      if steady < 0.5m
        delete all
        resume
      else
        let pass = 2
      end
    end
  end

  if recovered = 1
    echo "recovery_$name = $&recovery_us us"
    if recovery_us > $recovery_worst
      set recovery_worst = "$&recovery_us"
    end
  else
    echo "recovery_$name: no steady clk"
    set found = 0
  end

  * rtop over the last two periods of the run against its value before the dip
  let window_end = time[last]
  let window_start = window_end - 2*const.period_before
  meas tran rtop_after avg v(xdut.rtop) from=$&window_start to=$&window_end
  let settle_pct = abs(rtop_after/const.rtop_before - 1)*100
  let run_us = (window_end - t_return)*1e6
  echo "rtop_settle_$name = $&settle_pct % at $&run_us us"
  if settle_pct > $settle_worst
    set settle_worst = "$&settle_pct"
  end
end

if $found = 1
  let brownout_recovery_us = $recovery_worst
  print brownout_recovery_us
end
let rtop_settle_pct = $settle_worst
print rtop_settle_pct
.endc
.end
