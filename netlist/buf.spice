* four current-starved inverter stages from cmpo to rst and clk
.subckt buf vdd vss vbn vbp cmpo rst clk

* stage 1, starved at about 4 iref, takes the slow cmpo edge
xp1s p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=5 ad=0.16 as=0.16 pd=1.68 ps=1.68
xp1 s1 cmpo p1 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
xn1 s1 cmpo n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1s n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* stage 2, about 8 iref
xp2s p2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=2.5 ad=0.16 as=0.16 pd=1.68 ps=1.68
xp2 s2 s1 p2 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
xn2 s2 s1 n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2s n2 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* stage 3, about 8 iref, drives the discharge switch and the reset assist
xp3s p3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=2.5 ad=0.16 as=0.16 pd=1.68 ps=1.68
xp3 rst s2 p3 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
xn3 rst s2 n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn3s n3 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* stage 4, about 8 iref, drives clk and the reset assist
xp4s p4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=2.5 ad=0.16 as=0.16 pd=1.68 ps=1.68
xp4 clk rst p4 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
xn4 clk rst n4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn4s n4 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* estimated wire loads, removed when the core is drawn
cwire_rst rst vss 3f
cwire_clk clk vss 2f
.ends buf
