* current-starved buffers, reset latch, reset timer and switch driver
.subckt buf vdd vss vbn vbp cmpo rst rsw clk

* stage 1, starved at about 8 iref, takes the slow cmpo edge
xp1s p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=2.5 ad=0.16 as=0.16 pd=1.68 ps=1.68
xp1 s1 cmpo p1 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
xn1 s1 cmpo n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1s n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* stage 2, about 32 iref
xp2s p2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.6 ad=0.16 as=0.16 pd=1.68 ps=1.68
xp2 s2 s1 p2 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
xn2 s2 s1 n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2s n2 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* reset latch, rst = s2 low, held by the timer until te falls
* rst = nand(s2, hold), hold = nand(rst, te), each starved at about 32 iref
xp3s p3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.6 ad=0.16 as=0.16 pd=1.68 ps=1.68
xp3a rst s2 p3 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
xp3b rst hold p3 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
xn3a rst s2 n3m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn3b n3m hold n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn3s n3 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

xp5s p5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.6 ad=0.16 as=0.16 pd=1.68 ps=1.68
xp5a hold rst p5 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
xp5b hold te p5 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
xn5a hold rst n5m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn5b n5m te n5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn5s n5 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* reset timer
* 3 iref charges ct from the rising edge of rst, and te falls when tm reaches the
* threshold of a unit at iref, near vbn. Both scale with iref and neither with vdd, so
* the pulse lasts about 0.4 us at tt and ten switch time constants at ss, 1.62 v.
* The switch sits above the source, because a switch between source and tm dumped the
* charge of its node onto ct and started the timer half way to its threshold.
xpt2 tsw clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
xpt1 tm vbp tsw vdd sky130_fd_pr__pfet_01v8 w=0.55 l=6.7 ad=0.16 as=0.16 pd=1.68 ps=1.68
xntr tm clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xct tm vss sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xmt te tm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtl te vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68

* stage 4, about 32 iref, drives clk and the timer
xp4s p4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.6 ad=0.16 as=0.16 pd=1.68 ps=1.68
xp4 clk rst p4 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
xn4 clk rst n4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn4s n4 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* switch driver, about 32 iref, so the discharge switch sees no other load
xp6s p6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.6 ad=0.16 as=0.16 pd=1.68 ps=1.68
xp6 rsw clk p6 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
xn6 rsw clk n6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn6s n6 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* cmpo pull-up for the reset pulse, about 32 iref while clk is low
* The comparator's load lifts cmpo at about 2 iref, which on the drawn cmpo took 0.2 to 0.5 us
* and held the latch's release on the comparator instead of the timer, in proportion to vdd.
* mcs outdrives this source until the clamp pulls voutp down, so cmpo rises only then.
xp7s p7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.6 ad=0.16 as=0.16 pd=1.68 ps=1.68
xp7 cmpo clk p7 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
.ends buf
