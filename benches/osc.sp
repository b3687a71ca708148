osc32k whole oscillator at the nominal code
.include ../netlist/core.spice
.include ../netlist/osc32k.spice
.param vdd=1.8

* supply ramp through its source resistance, so the start-up runs as at power-up
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 10

* nominal code cp = cc = 13, cr = 0, static levels through 10 k
vcode hi 0 {vdd}
rcp0 hi cp0 10k
rcp1 0 cp1 10k
rcp2 hi cp2 10k
rcp3 hi cp3 10k
rcp4 0 cp4 10k
rcc0 hi cc0 10k
rcc1 0 cc1 10k
rcc2 hi cc2 10k
rcc3 hi cc3 10k
rcc4 0 cc4 10k
rcr 0 cr 10k

xdut vdd 0 cp0 cp1 cp2 cp3 cp4 cc0 cc1 cc2 cc3 cc4 cr clk osc32k
* next stage
cload clk 0 10f

.save v(clk) v(vsrc) v(xdut.xcore.rst) v(xdut.xcore.cmpo) i(vsup)

.control
tran 20n 600u 0 20n

* six whole periods after the first three
meas tran tstart when v(clk)=0.9 fall=3
meas tran tstop when v(clk)=0.9 fall=9
let freq_khz = 6/(tstop - tstart)/1e3
meas tran isup avg i(vsup) from=$&tstart to=$&tstop
meas tran vsupply avg v(vsrc) from=$&tstart to=$&tstop
let power_nw = -isup*vsupply*1e9

* buffer delay and reset pulse of the last measured period
let tlook = tstop - 2u
meas tran tcmp when v(xdut.xcore.cmpo)=0.9 fall=1 td=$&tlook
meas tran tclk when v(clk)=0.9 fall=1 td=$&tlook
meas tran trise when v(xdut.xcore.rst)=0.9 rise=1 td=$&tlook
meas tran tfall when v(xdut.xcore.rst)=0.9 fall=1 td=$&tlook
let tau_buf_ns = (tclk - tcmp)*1e9
let tau_rst_ns = (tfall - trise)*1e9
print freq_khz power_nw tau_buf_ns tau_rst_ns
.endc
.end
