osc32k noise at the comparator trip and over the charging ramp, nominal code
.include ../netlist/res_xhigh_tc.spice
.include ../netlist/rdac.spice
.include ../netlist/ref.spice
.include ../netlist/chg.spice
.include ../netlist/cmp.spice
.include ../netlist/buf.spice
.include ../netlist/core.spice
.param vdd=1.8
vdd vdd 0 {vdd}

xcore vdd 0 rtop_core vbp vbp cr clk core
vprobe rtop_core rtop 0
xrdac vdd 0 rtop cp0 cp1 cp2 cp3 cp4 cc0 cc1 cc2 cc3 cc4 rdac

* nominal code cp = 26, cc = 13, cr = 0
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
rcr cr 0 10k

* clk held high, so the latch cannot fire the discharge switch, the voutp clamp or the
* cmpo pull-up while vint is held at the trip
vclk clk 0 {vdd}

* vint held by the bench: a dc level, plus a ramp of eramp's gain in V/s for the delay run
vhold xcore.vint ramp dc 30m ac 1
eramp ramp 0 clock 0 0
vclock clock 0 pwl(0 0 1 1)

* charging current into vint, 1 V per A
hcharge icharge 0 vhold 1

* The body of res_xhigh_po is a behavioural resistor in ngspice and makes no noise. Its
* thermal noise, 4kT over the inserted string's resistance, is injected across the string
* from a 1 ohm resistor once the operating point gives that resistance (gain 1/sqrt(R)).
raux naux 0 1
gxhigh xrdac.mid 0 naux 0 0

* thermal voltage at the run's temperature
but ut 0 v = 8.617333e-5*(temper + 273.15)

* poly resistors alone, to check which bodies make thermal noise
ihigh 0 nhigh dc 10n ac 1
xhigh nhigh 0 0 sky130_fd_pr__res_high_po w=0.35 l=400.1
ixhigh 0 nxhigh dc 10n ac 1
xxhigh nxhigh 0 0 res_xhigh_tc w=0.35 l=58.145
igeneric 0 ngeneric dc 10n ac 1
xgeneric ngeneric 0 sky130_fd_pr__res_generic_po w=0.35 l=548.41

* KLU breaks .noise, so the sparse solver is kept
.option method=gear sparse
.control
set wr_vecnames
set wr_singlescale

* the reference also holds a zero-current solution, so every operating point is taken
* from a power-up transient, which the start-up circuit leaves at the running state
optran 0 0 0 1u 2m 0
op
let vdd_v = v(vdd)
let vref_v = v(rtop)
let iref_na = i(vprobe)*1e9
let xhigh_ohm = v(xrdac.mid)/i(vprobe)
let kelvin = v(ut)/8.617333e-5
print vdd_v
print vref_v
print iref_na
print xhigh_ohm
print kelvin
let fourkt = 4*1.380649e-23*kelvin
let level = 0.75*v(vdd)
let gain = 1/sqrt(xhigh_ohm)
let half = vref_v/2
let low = vref_v - 3m
let high = vref_v + 1m
let start = vref_v - 20m
set vref = "$&vref_v"
set fourkt = "$&fourkt"
set level = "$&level"
set gain = "$&gain"
set half = "$&half"
set low = "$&low"
set high = "$&high"
set start = "$&start"
let ohms = v(nhigh)/10n
set ohms_high = "$&ohms"
let ohms = v(nxhigh)/10n
set ohms_xhigh = "$&ohms"
let ohms = v(ngeneric)/10n
set ohms_generic = "$&ohms"

* resistor check, noise against 4kTR at 1 Hz
noise v(nhigh) ihigh lin 2 1 2
setplot previous
let high_noise_ratio = onoise_spectrum[0]/sqrt($fourkt*$ohms_high)
print high_noise_ratio
noise v(nxhigh) ixhigh lin 2 1 2
setplot previous
let xhigh_noise_ratio = onoise_spectrum[0]/sqrt($fourkt*$ohms_xhigh)
print xhigh_noise_ratio
noise v(ngeneric) igeneric lin 2 1 2
setplot previous
let generic_noise_ratio = onoise_spectrum[0]/sqrt($fourkt*$ohms_generic)
print generic_noise_ratio

* mid-ramp: charging current, its noise and the capacitance it charges
alter gxhigh gain = $gain
alter vhold dc = $half
op
let ramp_charge_na = i(vhold)*1e9
print ramp_charge_na
ac lin 1 1k 1k
let cint_pf = -imag(i(vhold))/(2*pi*1k)*1e12
print cint_pf
set cint = "$&cint_pf"
noise v(icharge) vhold dec 20 1 100meg 1
setplot previous
wrdata ramp_noise.txt all

* dc trip: cmpo at three quarters of the supply, as the osc bench times it
* A dc sweep falls back on the transient operating point at every step here, so the trip
* is bisected instead, 4 mV in twelve steps.
repeat 12
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter vhold dc = $middle
  op
  if v(xcore.cmpo) > $level
    set low = $middle
  else
    set high = $middle
  end
end
let vtrip_v = ($low + $high)/2
print vtrip_v
set vtrip = "$&vtrip_v"
alter vhold dc = $vtrip
op
let trip_cmpo_v = v(xcore.cmpo)
let trip_charge_na = i(vhold)*1e9
print trip_cmpo_v
print trip_charge_na
let slope = trip_charge_na*1e-9/($cint*1e-12)
let stop = 20m/slope + 20u
set slope = "$&slope"
set stop = "$&stop"
noise v(xcore.cmpo) vhold dec 20 1 100meg 1
setplot previous
wrdata trip_noise.txt all

* comparator delay: vint ramps through rtop at the charging slope from 20 mV below it
alter vhold dc = $start
alter eramp gain = $slope
tran 10n $stop 0 10n
meas tran tcross when v(xcore.vint)=$vref rise=1
meas tran tdecide when v(xcore.cmpo)=$level fall=1 td=$&tcross
let tau_cmp_ns = (tdecide - tcross)*1e9
print tau_cmp_ns
.endc
.end
