* beta-multiplier reference with pseudo-differential amplifier and start-up
.subckt ref vdd vss rtop vbn vbp_amp vbp

* m1 diode, one n unit
xm1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* m2, beta = 8 n units, source on the rdac
xm2a n2 vbn rtop vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2b n2 vbn rtop vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2c n2 vbn rtop vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2d n2 vbn rtop vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2e n2 vbn rtop vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2f n2 vbn rtop vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2g n2 vbn rtop vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2h n2 vbn rtop vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* m3 and m4, one p unit each
xm3 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xm4 n2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68

* pd-amp input pair, a tenth of m1 each
xma1 vbp_amp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xma2 na n2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78

* pd-amp mirror, five p units in series each
xma3 na na vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=5 ad=0.16 as=0.16 pd=1.68 ps=1.68
xma4 vbp_amp na vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=5 ad=0.16 as=0.16 pd=1.68 ps=1.68

* miller capacitor
xcc vbp n2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* start-up
xmsi vbn s vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmsc s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xcs s vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* estimated wire loads, removed when the core is drawn
cwire_vbn vbn vss 20f
cwire_vbp vbp vss 20f
cwire_n2 n2 vss 10f
cwire_rtop rtop vss 20f
.ends ref
