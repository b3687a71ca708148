* ideal stand-ins with known values for the rdac and rtc benches, set by global params:
* pf, pu, tcp (fixed part, lsb and tc1 of the ptat string), cf, cu, tcc (the ctat string),
* pmsb and cmsb (scale of each msb segment), dscale and dtc1 (errors of the wrapper)
.subckt rdac vdd vss rtop cp0 cp1 cp2 cp3 cp4 cc0 cc1 cc2 cc3 cc4
rp4 rtop p4 {16*pu*pmsb} tc1={tcp}
rp3 p4 p3 {8*pu} tc1={tcp}
rp2 p3 p2 {4*pu} tc1={tcp}
rp1 p2 p1 {2*pu} tc1={tcp}
rp0 p1 p0 {pu} tc1={tcp}
rpf p0 mid {pf} tc1={tcp}

rc4 mid c4 {16*cu*cmsb} tc1={tcc}
rc3 c4 c3 {8*cu} tc1={tcc}
rc2 c3 c2 {4*cu} tc1={tcc}
rc1 c2 c1 {2*cu} tc1={tcc}
rc0 c1 c0 {cu} tc1={tcc}
rcf c0 vss {cf} tc1={tcc}

* the control voltage is v(vss) - v(code), so a switch closes while its code bit is low
sp4 rtop p4 vss cp4 bypass
sp3 p4 p3 vss cp3 bypass
sp2 p3 p2 vss cp2 bypass
sp1 p2 p1 vss cp1 bypass
sp0 p1 p0 vss cp0 bypass
sc4 mid c4 vss cc4 bypass
sc3 c4 c3 vss cc3 bypass
sc2 c3 c2 vss cc2 bypass
sc1 c2 c1 vss cc1 bypass
sc0 c1 c0 vss cc0 bypass
.model bypass sw vt=-0.9 vh=0.01 ron=1m roff=1e15
.ends rdac

* the project's wrapper with a known scale error and tc1 error
.subckt res_xhigh_tc r0 r1 sub w=0.35 l=10
xbody r0 mid sub sky130_fd_pr__res_xhigh_po w={w} l={l}
.param tc1wrong = {-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs + dtc1}
btc mid r1 v = {v(r0, mid)*(dscale + tc1wrong*(temper - 25) + 2.7e-6*(temper - 25)*(temper - 25))}
.ends res_xhigh_tc
