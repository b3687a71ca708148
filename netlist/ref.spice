* beta-multiplier reference with pseudo-differential amplifier and start-up
.subckt ref vdd vss rtop vbn vbp_amp vbp

* m1 diode, one n unit, gm/id 25 at 5 na/um (build/tables/mos.csv, nfet l=2)
xm1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mg lifts the m3 drain by one vgs to bias mr
xmg vg vg vbn vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* m2, beta = 8
xm2a n2 vbn rtop vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2b n2 vbn rtop vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2c n2 vbn rtop vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2d n2 vbn rtop vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2e n2 vbn rtop vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2f n2 vbn rtop vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2g n2 vbn rtop vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2h n2 vbn rtop vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* m3 and m4, two strings of two p units each, gm/id 15 at 10 na (measured, tt 0 c)
* their current ratio sets vref and moved alpha_opt most over the mismatch samples. Units
* in series keep w/l, since the kit's models end at l = 20, and quadruple the area.
xm3a1 m3a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xm3a2 vg vbp m3a vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xm3b1 m3b vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xm3b2 vg vbp m3b vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xm4a1 m4a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xm4a2 n2 vbp m4a vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xm4b1 m4b vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xm4b2 n2 vbp m4b vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68

* n2 load
* mr has the gate drive of mg and no dc current, so its channel conductance (an eighth
* of mg's gm, 45 ns at tt 27 c) holds the m4 stage gain near 4 and its pole above
* 100 khz. A miller capacitor across m4 latched the loop off during supply ramps.
xmr n2 vg vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pd-amp input pair, a tenth of m1, about iref/5 a side (measured, tt 27 c)
xma1 vbp_amp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma2 na n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pd-amp mirror, l=5 to out-pull ma1 at any current and keep its pole above 100 khz
xma3 na na vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=5 ad=0.16 as=0.16 pd=1.68 ps=1.68
xma4 vbp_amp na vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=5 ad=0.16 as=0.16 pd=1.68 ps=1.68

* dominant pole, 2 pf to vdd so that vbp follows supply ramps
xcd vbp vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* start-up injector
* cs holds s low at power-up (five times the gate of msi1, the only unit on s) and msi
* feeds vbn. Once the reference runs, msc charges s to vdd and msi is off.
* msi1 to msi4 in series limit the injection to 90 to 260 na over the corners. With 0.4 to
* 1.1 uA from one unit, the loop settled at a few percent of the injected current in
* the mirrors, below the detector's trip, and held the detector on.
* msi1 sits next to vbn. With it next to vdd, the stack's inner nodes drained into vbn for
* hundreds of microseconds after it turned off, and the period still moved by 140 ppm
* between the trim bench's settling windows.
xmsi1 vbn s si1 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmsi2 si1 vss si2 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmsi3 si2 vss si3 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmsi4 si3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmsc s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xcs s vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* dead-reference detector
* sense falls, and fire rises, while the m3 copy carries less than the m1 copy plus the
* absolute bias. Current pushed into vbn with no mirror current therefore reads as dead.
* mdp, one m3 unit on vbp, about iref
xmdp sense vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
* mdn on vbn, about iref/20, sets the trip near 4% of iref
xmdn sense vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6

* absolute bias
* Three diodes in series share the supply, so mab sinks 15 pa at ss_cold and 2.3 na at
* ff_hot, 1.98 v. It fires the detector when both copies are off (vbn at vss, vbp at vdd)
* and adds at most 14% of iref to the trip.
xmba ba ba vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmbb bb bb ba vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmbn bb bb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xmab sense bb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fire inverter, switching point high (lvt pull-up, weak pull-down) so that sense need not
* fall far on picoamps. mfn is short because its gate is most of sense's capacitance: at
* l = 8 the re-arm took 2.3 ms at ss, 0 c, against 1.36 ms at l = 2.
xmfp fire sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmfn fire sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vbp pull-down while firing
* mpl takes a fifth of the m1 current, which the injector holds to a few iref, so the
* mirrors come on without railing n2. mpd is long to keep its off-current in picoamps.
xmpd vbp fire pull vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpl pull vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cs emptied while firing, so the injector starts again
xmds s fire vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* supply-return kick
* A fast return of the supply after a dip can leave the mirrors and M1 both starved, which
* the ratio detector reads as alive. ck couples the return onto kick, and mkd empties cs,
* so the injector restarts the reference as at power-up. mkl, an M1 unit, lets kick down
* within tens of microseconds once vbn carries current, and holds it at vss while running.
* As an M1 copy of Iref/40 it held cs empty for over a millisecond after power-up at
* ss_cold, and the trim bench's period had not settled at 300 us. mkd is lvt, and ck large
* against the 25 ff of wiring and gate on kick, so that the kick after a dip to 0.6 v
* clears mkd's threshold at ss, 0 c.
xck kick vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xmkd s kick vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkl kick vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ref
