osc32k comparator, buffers and reset against supply
.include ../netlist/core.spice
.include ../netlist/osc32k.spice
.param vdd=1.8 vrun=1.8

* supply ramp through its source resistance, then held at vrun
vsup vsrc 0 pwl(0 0 10u {vrun})
rsup vsrc vdd 10

* nominal code cp = 26, cc = 13, cr = 0, static levels through 10 k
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
rcr 0 cr 10k

xdut vdd 0 cp0 cp1 cp2 cp3 cp4 cc0 cc1 cc2 cc3 cc4 cr clk osc32k
cload clk 0 10f

.control
set supplies = ( 1.62 1.8 1.98 )
let delays = vector(3)
let periods = vector(3)
let residues = vector(3)
let index = 0
foreach supply $supplies
  alterparam vrun=$supply
  reset
  save v(clk) v(xdut.xcore.rst) v(xdut.xcore.cmpo) v(xdut.xcore.vint) v(xdut.rtop)
  tran 20n 420u 0 20n

  * one period after 300 us: end of reset, trip, cmpo, clk
  let half = $supply/2
  meas tran tprev when v(clk)=$&half fall=1 td=300u
  meas tran tnext when v(clk)=$&half fall=2 td=300u
  meas tran tend when v(xdut.xcore.rst)=$&half fall=1 td=$&tprev
  meas tran ttrip when v(xdut.xcore.vint)=v(xdut.rtop) rise=1 td=$&tend
  meas tran tcmp when v(xdut.xcore.cmpo)=$&half fall=1 td=$&ttrip
  meas tran trise when v(xdut.xcore.rst)=$&half rise=1 td=$&ttrip
  meas tran tfall when v(xdut.xcore.rst)=$&half fall=1 td=$&trise
  let vhigh = 0.9*$supply
  meas tran trelease when v(xdut.xcore.rst)=$&vhigh fall=1 td=$&trise
  meas tran vresidue find v(xdut.xcore.vint) at=$&trelease
  let tau_cmp_ns = (tcmp - ttrip)*1e9
  let tau_buf_ns = (tnext - tcmp)*1e9
  let tau_rst_ns = (tfall - trise)*1e9
  let vint_residue_uv = abs(vresidue)*1e6
  echo supply $supply
  print tau_cmp_ns tau_buf_ns tau_rst_ns vint_residue_uv
  let delays[index] = (tnext - tprev) - (ttrip - tend)
  let periods[index] = tnext - tprev
  let residues[index] = vint_residue_uv
  let index = index + 1
end

* delay terms that follow the supply, as a share of the period per volt
let delay_supply_pct_per_v = abs(delays[2] - delays[0])/mean(periods)/0.36*100
let residue_worst_uv = vecmax(residues)
print delay_supply_pct_per_v residue_worst_uv
.endc
.end
