osc32k whole oscillator at the nominal code
.include ../netlist/core.spice
.include ../netlist/osc32k.spice
.param vdd=1.8

* supply ramp through its source resistance, so the start-up runs as at power-up
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 10

* nominal code cp = 26, cc = 13, cr = 0, static levels through 10 k
vcode hi 0 {vdd}
rcp0 0 cp0 10k
rcp1 hi cp1 10k
rcp2 0 cp2 10k
rcp3 hi cp3 10k
rcp4 hi cp4 10k
rcc0 hi cc0 10k
rcc1 0 cc1 10k
rcc2 hi cc2 10k
rcc3 hi cc3 10k
rcc4 0 cc4 10k
rcr 0 cr 10k

xdut vdd 0 cp0 cp1 cp2 cp3 cp4 cc0 cc1 cc2 cc3 cc4 cr clk osc32k
* next stage
cload clk 0 10f

.save v(clk) v(vsrc) v(xdut.xcore.rst) v(xdut.xcore.cmpo) v(xdut.xcore.vint) v(xdut.rtop) i(vsup)

.control
tran 20n 600u 0 20n

* six whole periods after 200 us
meas tran tstart when v(clk)=0.9 fall=1 td=200u
meas tran tstop when v(clk)=0.9 fall=7 td=200u
let freq_khz = 6/(tstop - tstart)/1e3
meas tran isup avg i(vsup) from=$&tstart to=$&tstop
meas tran vsupply avg v(vsrc) from=$&tstart to=$&tstop
let power_nw = -isup*vsupply*1e9

* last measured period: end of reset, trip at vint = rtop, cmpo, rst and clk
meas tran tprev when v(clk)=0.9 fall=6 td=200u
let tlast = tstop - tprev
meas tran tend when v(xdut.xcore.rst)=0.9 fall=1 td=$&tprev
meas tran ttrip when v(xdut.xcore.vint)=v(xdut.rtop) rise=1 td=$&tend
* cmpo is taken a quarter of the supply below vdd: the reset lifts it again as soon as the
* buffer has switched, and at ff_hot it turns back at 0.90 V, before mid-supply
let vcmp = 0.75*vsupply
meas tran tcmp when v(xdut.xcore.cmpo)=$&vcmp fall=1 td=$&ttrip
meas tran trise when v(xdut.xcore.rst)=0.9 rise=1 td=$&ttrip
let ramp_share = (ttrip - tend)/tlast
let delay_share = 1 - ramp_share
let tau_cmp_ns = (tcmp - ttrip)*1e9
let tau_buf_ns = (tstop - tcmp)*1e9

* reset pulse of the period before, and vint as rst starts to fall
meas tran tpulse when v(xdut.xcore.rst)=0.9 rise=1 td=$&tstart
meas tran tpulse_end when v(xdut.xcore.rst)=0.9 fall=1 td=$&tpulse
let tau_rst_ns = (tpulse_end - tpulse)*1e9
let vhigh = 0.9*vsupply
meas tran trelease when v(xdut.xcore.rst)=$&vhigh fall=1 td=$&tprev
meas tran vresidue find v(xdut.xcore.vint) at=$&trelease
let vint_residue_uv = abs(vresidue)*1e6

* rtop over the charging ramp
meas tran rtop_pp pp v(xdut.rtop) from=$&tend to=$&ttrip
meas tran rtop_mean avg v(xdut.rtop) from=$&tend to=$&ttrip
let rtop_ripple_pct = rtop_pp/rtop_mean*100

print freq_khz power_nw ramp_share delay_share tau_cmp_ns tau_buf_ns tau_rst_ns vint_residue_uv rtop_ripple_pct
.endc
.end
