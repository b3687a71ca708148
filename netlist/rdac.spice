* written by tools/rdac.py --r0 4.3e+06 --ptat 0.765 0.0116 --ctat 0.005 0.0062 --generic 0.23 --ron-share 0.0004 --longest 600
* trim resistor, a res_high_po string over a res_xhigh_tc string
.subckt rdac vdd vss rtop cp0 cp1 cp2 cp3 cp4 cc0 cc1 cc2 cc3 cc4

* Every switch has a ron of at most 0.04% of its segment at the worst row of
* build/tables/switches.csv (1147 ohm um with 10% for a raised source). Ron in
* proportion to the segment only scales the code, so every step stays one lsb.
* l=0.15 leaks less than longer channels for the same ron. With every switch off at
* ff_hot, 70 C, leakage moves the top total by about 0.0067%.

* res_high_po string, msb at the top, where the switches leak least
* 994.9 ohm/um and 963 ohm of ends at tt, 27 C, build/tables/resistor_fits.csv

* cp4, 798.08 k, switch ron 318.7 ohm worst
xrp4_0 rtop p4_1 vss sky130_fd_pr__res_high_po w=0.35 l=400.1
xrp4_1 p4_1 p4 vss sky130_fd_pr__res_high_po w=0.35 l=400.1
xsp4 rtop gcp4 p4 vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78

* cp3, 399.04 k, switch ron 159.6 ohm worst
xrp3 p4 p3 vss sky130_fd_pr__res_high_po w=0.35 l=400.1
xsp3 p4 gcp3 p3 vss sky130_fd_pr__nfet_01v8 w=7.19 l=0.15 ad=2.085 as=2.085 pd=14.96 ps=14.96

* cp2, 199.52 k, switch ron 79.8 ohm worst
xrp2 p3 p2 vss sky130_fd_pr__res_high_po w=0.35 l=199.565
xsp2 p3 gcp2 p2 vss sky130_fd_pr__nfet_01v8 w=14.38 l=0.15 ad=4.17 as=4.17 pd=29.34 ps=29.34

* cp1, 99.76 k, switch ron 39.9 ohm worst
xrp1 p2 p1 vss sky130_fd_pr__res_high_po w=0.35 l=99.3
xsp1 p2 gcp1 p1 vss sky130_fd_pr__nfet_01v8 w=28.76 l=0.15 ad=8.34 as=8.34 pd=58.1 ps=58.1

* cp0, 49.88 k, switch ron 19.9 ohm worst
xrp0 p1 p0 vss sky130_fd_pr__res_high_po w=0.35 l=49.165
xsp0 p1 gcp0 p0 vss sky130_fd_pr__nfet_01v8 w=57.51 l=0.15 ad=16.68 as=16.68 pd=115.6 ps=115.6

* fixed part, 2300.5 k
xrpf0 p0 pf1 vss sky130_fd_pr__res_high_po w=0.35 l=577.08
xrpf1 pf1 pf2 vss sky130_fd_pr__res_high_po w=0.35 l=577.08
xrpf2 pf2 pf3 vss sky130_fd_pr__res_high_po w=0.35 l=577.08
xrpf3 pf3 q0 vss sky130_fd_pr__res_high_po w=0.35 l=577.08

* res_generic_po part of the fixed ptat ohms, 989.0 k, 163.9 ohm/um at tt, 27 C
xrq0 q0 q1 sky130_fd_pr__res_generic_po w=0.35 l=548.41
xrq1 q1 q2 sky130_fd_pr__res_generic_po w=0.35 l=548.41
xrq2 q2 q3 sky130_fd_pr__res_generic_po w=0.35 l=548.41
xrq3 q3 q4 sky130_fd_pr__res_generic_po w=0.35 l=548.41
xrq4 q4 q5 sky130_fd_pr__res_generic_po w=0.35 l=548.41
xrq5 q5 q6 sky130_fd_pr__res_generic_po w=0.35 l=548.41
xrq6 q6 q7 sky130_fd_pr__res_generic_po w=0.35 l=548.41
xrq7 q7 q8 sky130_fd_pr__res_generic_po w=0.35 l=548.41
xrq8 q8 q9 sky130_fd_pr__res_generic_po w=0.35 l=548.41
xrq9 q9 q10 sky130_fd_pr__res_generic_po w=0.35 l=548.41
xrq10 q10 mid sky130_fd_pr__res_generic_po w=0.35 l=548.41

* res_xhigh_tc string, card tc restored by its wrapper
* 7339.6 ohm/um and -212 ohm of ends at tt, 27 C, build/tables/resistor_fits.csv

* cc4, 426.56 k, switch ron 170.5 ohm worst
xrc4 mid c4 vss res_xhigh_tc w=0.35 l=58.145
xsc4 mid gcc4 c4 vss sky130_fd_pr__nfet_01v8 w=6.73 l=0.15 ad=1.952 as=1.952 pd=14.04 ps=14.04

* cc3, 213.28 k, switch ron 85.3 ohm worst
xrc3 c4 c3 vss res_xhigh_tc w=0.35 l=29.09
xsc3 c4 gcc3 c3 vss sky130_fd_pr__nfet_01v8 w=13.45 l=0.15 ad=3.9 as=3.9 pd=27.48 ps=27.48

* cc2, 106.64 k, switch ron 42.6 ohm worst
xrc2 c3 c2 vss res_xhigh_tc w=0.35 l=14.56
xsc2 c3 gcc2 c2 vss sky130_fd_pr__nfet_01v8 w=26.9 l=0.15 ad=7.801 as=7.801 pd=54.38 ps=54.38

* cc1, 53.32 k, switch ron 21.3 ohm worst
xrc1 c2 c1 vss res_xhigh_tc w=0.35 l=7.295
xsc1 c2 gcc1 c1 vss sky130_fd_pr__nfet_01v8 w=53.8 l=0.15 ad=15.6 as=15.6 pd=108.2 ps=108.2

* cc0, 26.66 k, switch ron 10.7 ohm worst
xrc0 c1 c0 vss res_xhigh_tc w=0.35 l=3.66
xsc0 c1 gcc0 c0 vss sky130_fd_pr__nfet_01v8 w=107.59 l=0.15 ad=31.2 as=31.2 pd=215.8 ps=215.8

* fixed part, 21.5 k
xrcf0 c0 vss vss res_xhigh_tc w=0.35 l=2.96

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
