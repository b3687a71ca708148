* charging branch: mirror, integration capacitor, range segment, discharge switch
.subckt chg vdd vss vbp rsw cr voutp vint

* charging mirror, k = 2 units of m4
xm5a voutp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xm5b voutp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68

* cint, seven 1.59 pf units, 3.4 us of period each at iref = 15 na
xcint1 vint vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcint2 vint vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcint3 vint vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcint4 vint vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcint5 vint vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcint6 vint vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcint7 vint vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* range segment, one unit switched in by cr, about +12% of the period
xcseg vint cbot sky130_fd_pr__cap_mim_m3_1 w=29 l=29
* long channel keeps the floating bottom plate from leaking onto vint
xmseg cbot cr vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* discharge switch, about 1.3 kohm so cint settles within the shortest reset pulse
* (ron times off-conductance 1.5e-8 at ff 70 c, build/tables/switches.csv)
xmrst vint rsw vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends chg
