* common-gate plus common-source comparator with reset assist
.subckt cmp vdd vss vbn vbp voutp vint rst clk cmpo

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

* cs stage, nmos 2 units of m1 at 2 iref, so it trips at vbn
xmcsa cmpo voutp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcsb cmpo voutp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cs load, about 2 iref
* cmpo swings rail to rail, and the load's channel charge moves with it into vbp. Half
* the gate area of two p units keeps that kick near 1 mV.
xmld cmpo vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=10 ad=0.16 as=0.16 pd=1.68 ps=1.68

* reset assist, about 8 iref
* after the trip voutp runs towards vdd and m6 alone would take microseconds to pull it
* back. The clamp needs both rstd (clk inverted) and rst, so cmpo returns only after clk
* has fallen, and the clamp lets go as soon as rst falls.
xpas pas vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=2.5 ad=0.16 as=0.16 pd=1.68 ps=1.68
xpa rstd clk pas vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
xna rstd clk nas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnas nas vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmclampa voutp rstd clampm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmclampb clampm rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias decoupling
* m6 couples the reset step of vint and voutp into vbn and, through the reference, into
* vbp. These capacitors hold both lines within about 10 mV of their mean over a period.
xcdn vbn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcdp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* estimated wire loads, removed when the core is drawn
cwire_cmpo cmpo vss 2f
.ends cmp
