* common-gate plus common-source comparator with cascoded trip node
.subckt cmp vdd vss vbn vbp voutp vint rst cmpo

* cg device m6, k = 2 units of m2 (16 n units of 4 um2)
xm6a vx vbn vint vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6b vx vbn vint vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6c vx vbn vint vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6d vx vbn vint vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6e vx vbn vint vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6f vx vbn vint vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6g vx vbn vint vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6h vx vbn vint vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6i vx vbn vint vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6j vx vbn vint vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6k vx vbn vint vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6l vx vbn vint vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6m vx vbn vint vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6n vx vbn vint vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6o vx vbn vint vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6p vx vbn vint vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode
* voutp carries only m5, the cascode drain and the small cs gate, so the trip charges a few
* femtofarads. m6's drains stay on vx, which moves about 0.15 V over the ramp.
xmcas voutp vcg vx vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cascode bias, about iref/2
* a regular diode over an lvt diode puts vcg near 0.8 v, so vx rises far enough for m6 to
* saturate before the trip and voutp rests below the cs threshold
xpb1 pb1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xpb2 vcg vbp pb1 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xnb1 vcg vcg nb vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb2 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb vcg vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* cs stage, lvt so that it trips about 0.1 v above voutp's rest, 0.2 um2 of gate
xmcs cmpo voutp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cs load, about 2 iref
* cmpo swings rail to rail, and the load's channel charge moves with it into vbp. Half
* the gate area of two p units keeps that kick near 1 mV.
xmld cmpo vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=10 ad=0.16 as=0.16 pd=1.68 ps=1.68

* voutp clamp for the whole reset pulse
xmclamp voutp rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vbn decoupling
* m6 couples the reset step of vint into vbn, and through the reference into vbp
xcdn vbn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* estimated wire loads, removed when the core is drawn
cwire_cmpo cmpo vss 2f
cwire_vx vx vss 5f
.ends cmp
