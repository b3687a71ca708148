dead-reference detector: trip as a share of the running reference current, and its own current
.include ../netlist/ref.spice
.include ../netlist/chg.spice
.include ../netlist/cmp.spice
.include ../netlist/buf.spice
.include ../netlist/res_xhigh_tc.spice
.include ../netlist/rdac.spice

.param vdd=1.8
vdd vdd 0 {vdd}

* running reference at the nominal code cp = 26, cc = 13, with the next stages as loads
xref vdd 0 rtop vbn vbp vbp ref
xrdac vdd 0 rtop cp0 cp1 cp2 cp3 cp4 cc0 cc1 cc2 cc3 cc4 rdac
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
xchg vdd 0 vbp rsw cr voutp vint chg
xcmp vdd 0 vbn vbp voutp vint rsw cmpo cmp
xbuf vdd 0 vbn vbp cmpo rst_buf rsw_buf clk_buf buf
rrsw rsw 0 10k
rcr cr 0 10k
vvint vint_drive 0 30m
rvint vint_drive vint 10k

* second reference, its vbn held at the running one's and its vbp lifted by a bench
* source, so that its mirrors carry less and less against an unchanged m1
edet_vbn vbn_held 0 vbn 0 1
vlift lift 0 pwl 0 0 0.2m 0 3.2m 0.4
edet_vbp vbp_lifted 0 vol='v(vbp) + v(lift)'
xdet vdd 0 rtop_det vbn_held vbp_det vbp_lifted ref
rdet rtop_det 0 4.6meg
cdet vbp_det 0 10f

* m3 replica on the lifted vbp, one unit as the detector's own copy
vreplica replica 0 0.6
xreplica replica vbp_lifted vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68

.option method=gear
.control
save v(vdd) v(vbp) v(vbn) v(lift) v(xdet.fire) i(vreplica) i(vdd)
+ @m.xref.xmdp.msky130_fd_pr__pfet_01v8[id] @m.xref.xmba.msky130_fd_pr__pfet_01v8[id]
+ @m.xref.xmfp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xref.xmab.msky130_fd_pr__nfet_01v8[id]
+ @m.xref.xmpd.msky130_fd_pr__nfet_01v8[id]
optran 0 0 0 1u 2m 0
tran 1u 3.2m 0 1u

* the running point before the lift
meas tran replica_running find i(vreplica) at=0.1m
meas tran detector_a find @m.xref.xmdp.msky130_fd_pr__pfet_01v8[id] at=0.1m
meas tran chain_a find @m.xref.xmba.msky130_fd_pr__pfet_01v8[id] at=0.1m
meas tran inverter_a find @m.xref.xmfp.msky130_fd_pr__pfet_01v8_lvt[id] at=0.1m
let detector_na = (abs(detector_a) + abs(chain_a) + abs(inverter_a))*1e9

* absolute bias and the off-current of the vbp pull-down, for the record
meas tran bias_a find @m.xref.xmab.msky130_fd_pr__nfet_01v8[id] at=0.1m
meas tran pulldown_a find @m.xref.xmpd.msky130_fd_pr__nfet_01v8[id] at=0.1m
let bias_pa = abs(bias_a)*1e12
let pulldown_pa = abs(pulldown_a)*1e12

let half = v(vdd)[0]/2
meas tran t_trip when v(xdet.fire)=$&half rise=1 from=0.2m
meas tran replica_trip find i(vreplica) at=$&t_trip
let trip_share_pct = replica_trip/replica_running*100
print trip_share_pct detector_na bias_pa pulldown_pa
.endc
.end
