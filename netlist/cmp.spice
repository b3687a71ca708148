* common-gate plus common-source comparator
.subckt cmp vdd vss vbn vbp voutp vint rsw cmpo

* cg device m6, k = 2 units of m2 (16 n units of 4 um2)
xm6a voutp vbn vint vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6b voutp vbn vint vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6c voutp vbn vint vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6d voutp vbn vint vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6e voutp vbn vint vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6f voutp vbn vint vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6g voutp vbn vint vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6h voutp vbn vint vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6i voutp vbn vint vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6j voutp vbn vint vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6k voutp vbn vint vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6l voutp vbn vint vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6m voutp vbn vint vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6n voutp vbn vint vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6o voutp vbn vint vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6p voutp vbn vint vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cs stage, 0.2 um2 of lvt gate
* the old two units of m1 put 70 fF on voutp and tripped at vbn. The lvt device trips about
* 0.1 v lower on a thirtieth of the gate, which halves the comparator delay.
xmcs cmpo voutp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cs load, about 2 iref
* cmpo swings rail to rail, and the load's channel charge moves with it into vbp. Half
* the gate area of two p units keeps that kick near 1 mV.
xmld cmpo vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=10 ad=0.16 as=0.16 pd=1.68 ps=1.68

* voutp clamp for the whole reset pulse
* The clamp takes rsw, two stages after rst, so the latch is set before the trip is undone.
* Clamped from rst itself, the loop from voutp through the latch back to voutp settled at
* sf, 0 C with rst near mid-rail and the oscillator stopped.
xmclamp voutp rsw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vbn decoupling
* m6 couples the reset step of vint into vbn, and through the reference into vbp
xcdn vbn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends cmp
