* charging branch: mirror, integration capacitor, range segment, discharge switch
.subckt chg vdd vss vbp rsw cr voutp vint

* charging mirror, k = 2, four strings like those of m4
xm5a1 m5a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xm5a2 voutp vbp m5a vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xm5b1 m5b vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xm5b2 voutp vbp m5b vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xm5c1 m5c vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xm5c2 voutp vbp m5c vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xm5d1 m5d vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xm5d2 voutp vbp m5d vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68

* cint, six 1.7 pf units, about 3.9 us of period each at the nominal code (4.3 mohm)
* six units rather than seven put ss_cold's trim away from the bottom of the cp string
xcint1 vint vss sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xcint2 vint vss sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xcint3 vint vss sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xcint4 vint vss sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xcint5 vint vss sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xcint6 vint vss sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9

* range segment, two units switched in by cr, a third more ramp
* one unit left ss_cold and ff_hot at the ends of the cp string, where the tc window
* is narrow
xcsega vint cbot sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xcsegb vint cbot sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
* long channel keeps the floating bottom plate from leaking onto vint
xmseg cbot cr vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* discharge switch, about 1.3 kohm so cint settles within the shortest reset pulse
* (ron times off-conductance 1.5e-8 at ff 70 c, build/tables/switches.csv)
xmrst vint rsw vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends chg
