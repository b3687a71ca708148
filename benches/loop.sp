reference loop gain, tian probe between the pd-amp output and vbp
.include ../netlist/core.spice
.include ../netlist/res_xhigh_tc.spice
.include ../netlist/rdac.spice

.param vdd=1.8 code=0
vdd vdd 0 {vdd}

xcore vdd 0 rtop_core vbp_amp vbp cr clk core
vprobe rtop_core rtop 0
xrdac vdd 0 rtop cp0 cp1 cp2 cp3 cp4 cc0 cc1 cc2 cc3 cc4 rdac

* every code bit from one level, code 0 or 31 on both strings
vcode code_level 0 {code*vdd}
rcp0 code_level cp0 10k
rcp1 code_level cp1 10k
rcp2 code_level cp2 10k
rcp3 code_level cp3 10k
rcp4 code_level cp4 10k
rcc0 code_level cc0 10k
rcc1 code_level cc1 10k
rcc2 code_level cc2 10k
rcc3 code_level cc3 10k
rcc4 code_level cc4 10k

* the core's own loads, held in the charging phase (vint mid-ramp, so the comparator
* never trips and the reset stays off)
rcr cr 0 10k
vvint vint_drive 0 30m
rvint vint_drive xcore.vint 10k
cload clk 0 10f

* tian probe: series voltage and shunt current injection at the break
vtian vbp vbp_amp dc 0 ac 1
itian 0 vbp dc 0 ac 0

* the reference also holds a zero-current solution, so every operating point is taken
* from a power-up transient, which the start-up circuit leaves at the running state
.option method=gear
.control
set sane = 1
set pm_worst = 1000
set gm_worst = 1000
set gm_found = 1

foreach high 0 1
  alterparam code=$high
  reset
  optran 0 0 0 1u 2m 0
  op
  * a sane operating point carries 0.5 to 2 times the nominal 15 na
  let iref = i(vprobe)*1e9
  set iref_$high = "$&iref"
  if iref < 7.5
    set sane = 0
  end
  if iref > 30
    set sane = 0
  end

  ac dec 20 1 100meg
  let tv = -v(vbp_amp)/v(vbp)
  set voltage_run = $curplot
  alter vtian acmag=0
  alter itian acmag=1
  ac dec 20 1 100meg
  let ti = i(vtian)/(1 - i(vtian))
  let tloop = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)

  * negative feedback at dc, and gain enough to cross over inside the sweep
  if abs(tph[0]) > 30
    set sane = 0
  end
  if tdb[0] < 20
    set sane = 0
  end

  if $sane = 1
    meas ac fcross when tdb=0
    meas ac phase_cross find tph at=fcross
    let pm = 180 + phase_cross
    if pm < $pm_worst
      set pm_worst = "$&pm"
    end
    if vecmin(tph) < -180
      meas ac f180 when tph=-180
      meas ac gain180 find tdb at=f180
      let gm = -gain180
      if gm < $gm_worst
        set gm_worst = "$&gm"
      end
    else
      set gm_found = 0
    end
  end
end

let iref_code0_na = $iref_0
let iref_code31_na = $iref_1
print iref_code0_na iref_code31_na
if $sane = 1
  let phase_margin_deg = $pm_worst
  print phase_margin_deg
  if $gm_found = 1
    let gain_margin_db = $gm_worst
    print gain_margin_db
  end
end
.endc
.end
