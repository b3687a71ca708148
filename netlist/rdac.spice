* written by tools/rdac.py --r0 5.4e+06 --ptat 0.765 0.0116 --ctat 0.005 0.0062 --ron-share 0.0004 --longest 600
* trim resistor, a res_high_po string over a res_xhigh_tc string
.subckt rdac vdd vss rtop cp0 cp1 cp2 cp3 cp4 cc0 cc1 cc2 cc3 cc4

* Every switch has a ron of at most 0.04% of its segment at the worst row of
* build/tables/switches.csv (1147 ohm um with 10% for a raised source). Ron in
* proportion to the segment only scales the code, so every step stays one lsb.
* l=0.15 leaks less than longer channels for the same ron. With every switch off at
* ff_hot, 70 C, leakage moves the top total by about 0.0067%.

* res_high_po string, msb at the top, where the switches leak least
* 994.9 ohm/um and 963 ohm of ends at tt, 27 C, build/tables/resistor_fits.csv

* cp4, 1002.24 k, switch ron 399.7 ohm worst
xrp4_0 rtop p4_1 vss sky130_fd_pr__res_high_po w=0.35 l=502.7
xrp4_1 p4_1 p4 vss sky130_fd_pr__res_high_po w=0.35 l=502.7
xsp4 rtop gcp4 p4 vss sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32

* cp3, 501.12 k, switch ron 200.2 ohm worst
xrp3 p4 p3 vss sky130_fd_pr__res_high_po w=0.35 l=502.7
xsp3 p4 gcp3 p3 vss sky130_fd_pr__nfet_01v8 w=5.73 l=0.15 ad=1.662 as=1.662 pd=12.04 ps=12.04

* cp2, 250.56 k, switch ron 100.2 ohm worst
xrp2 p3 p2 vss sky130_fd_pr__res_high_po w=0.35 l=250.865
xsp2 p3 gcp2 p2 vss sky130_fd_pr__nfet_01v8 w=11.45 l=0.15 ad=3.32 as=3.32 pd=23.48 ps=23.48

* cp1, 125.28 k, switch ron 50.1 ohm worst
xrp1 p2 p1 vss sky130_fd_pr__res_high_po w=0.35 l=124.95
xsp1 p2 gcp1 p1 vss sky130_fd_pr__nfet_01v8 w=22.9 l=0.15 ad=6.641 as=6.641 pd=46.38 ps=46.38

* cp0, 62.64 k, switch ron 25.1 ohm worst
xrp0 p1 p0 vss sky130_fd_pr__res_high_po w=0.35 l=61.99
xsp0 p1 gcp0 p0 vss sky130_fd_pr__nfet_01v8 w=45.79 l=0.15 ad=13.28 as=13.28 pd=92.16 ps=92.16

* fixed part, 4131.0 k
xrpf0 p0 pf1 vss sky130_fd_pr__res_high_po w=0.35 l=592.175
xrpf1 pf1 pf2 vss sky130_fd_pr__res_high_po w=0.35 l=592.175
xrpf2 pf2 pf3 vss sky130_fd_pr__res_high_po w=0.35 l=592.175
xrpf3 pf3 pf4 vss sky130_fd_pr__res_high_po w=0.35 l=592.175
xrpf4 pf4 pf5 vss sky130_fd_pr__res_high_po w=0.35 l=592.175
xrpf5 pf5 pf6 vss sky130_fd_pr__res_high_po w=0.35 l=592.175
xrpf6 pf6 mid vss sky130_fd_pr__res_high_po w=0.35 l=592.175

* res_xhigh_tc string, card tc restored by its wrapper
* 7339.6 ohm/um and -212 ohm of ends at tt, 27 C, build/tables/resistor_fits.csv

* cc4, 535.68 k, switch ron 214.0 ohm worst
xrc4 mid c4 vss res_xhigh_tc w=0.35 l=73.015
xsc4 mid gcc4 c4 vss sky130_fd_pr__nfet_01v8 w=5.36 l=0.15 ad=1.554 as=1.554 pd=11.3 ps=11.3

* cc3, 267.84 k, switch ron 107.1 ohm worst
xrc3 c4 c3 vss res_xhigh_tc w=0.35 l=36.52
xsc3 c4 gcc3 c3 vss sky130_fd_pr__nfet_01v8 w=10.71 l=0.15 ad=3.106 as=3.106 pd=22 ps=22

* cc2, 133.92 k, switch ron 53.6 ohm worst
xrc2 c3 c2 vss res_xhigh_tc w=0.35 l=18.275
xsc2 c3 gcc2 c2 vss sky130_fd_pr__nfet_01v8 w=21.42 l=0.15 ad=6.212 as=6.212 pd=43.42 ps=43.42

* cc1, 66.96 k, switch ron 26.8 ohm worst
xrc1 c2 c1 vss res_xhigh_tc w=0.35 l=9.15
xsc1 c2 gcc1 c1 vss sky130_fd_pr__nfet_01v8 w=42.84 l=0.15 ad=12.42 as=12.42 pd=86.26 ps=86.26

* cc0, 33.48 k, switch ron 13.4 ohm worst
xrc0 c1 c0 vss res_xhigh_tc w=0.35 l=4.59
xsc0 c1 gcc0 c0 vss sky130_fd_pr__nfet_01v8 w=85.67 l=0.15 ad=24.84 as=24.84 pd=171.9 ps=171.9

* fixed part, 27.0 k
xrcf0 c0 vss vss res_xhigh_tc w=0.35 l=3.71

* code inverters, static; a high bit opens its switch and inserts the segment
* small sizes in bins that the kit checks without warnings at ss and ff
xncp0 gcp0 cp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcp0 gcp0 cp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xncp1 gcp1 cp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcp1 gcp1 cp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xncp2 gcp2 cp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcp2 gcp2 cp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xncp3 gcp3 cp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcp3 gcp3 cp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xncp4 gcp4 cp4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcp4 gcp4 cp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xncc0 gcc0 cc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcc0 gcc0 cc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xncc1 gcc1 cc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcc1 gcc1 cc1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xncc2 gcc2 cc2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcc2 gcc2 cc2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xncc3 gcc3 cc3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcc3 gcc3 cc3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xncc4 gcc4 cc4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcc4 gcc4 cc4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
.ends rdac
