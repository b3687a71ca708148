reference voltage and current at the nominal code
.include ../netlist/core.spice
.include ../netlist/res_xhigh_tc.spice
.include ../netlist/rdac.spice

.param vdd=1.8
vdd vdd 0 {vdd}

xcore vdd 0 rtop_core vbp vbp cr clk core
vprobe rtop_core rtop 0
xrdac vdd 0 rtop cp0 cp1 cp2 cp3 cp4 cc0 cc1 cc2 cc3 cc4 rdac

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

* loads held in the charging phase, so the comparator never trips
rcr cr 0 10k
vvint vint_drive 0 30m
rvint vint_drive xcore.vint 10k
cload clk 0 10f

* thermal voltage at the run's temperature
but ut 0 v = 8.617333e-5*(temper + 273.15)

* the reference also holds a zero-current solution, so the operating point is taken
* from a power-up transient, which the start-up circuit leaves at the running state
.option method=gear
.control
optran 0 0 0 1u 2m 0
op
let vref_mv = v(rtop)*1e3
let vref_ratio = v(rtop)/(v(ut)*ln(8))
let iref_na = i(vprobe)*1e9
print vref_mv vref_ratio iref_na
.endc
.end
