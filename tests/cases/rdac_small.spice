* small rdac: 100 k fixed and 10 k lsb of res_high_po over 20 k fixed and 5 k lsb of res_xhigh_tc
.subckt rdac vdd vss rtop cp0 cp1 cp2 cp3 cp4 cc0 cc1 cc2 cc3 cc4
xrp4a rtop p4a vss sky130_fd_pr__res_high_po w=0.35 l=79.4386
xrp4b p4a p4 vss sky130_fd_pr__res_high_po w=0.35 l=79.4386
xsp4 rtop gcp4 p4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp3 p4 p3 vss sky130_fd_pr__res_high_po w=0.35 l=79.4386
xsp3 p4 gcp3 p3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp2 p3 p2 vss sky130_fd_pr__res_high_po w=0.35 l=39.2352
xsp2 p3 gcp2 p2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp1 p2 p1 vss sky130_fd_pr__res_high_po w=0.35 l=19.1335
xsp1 p2 gcp1 p1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp0 p1 p0 vss sky130_fd_pr__res_high_po w=0.35 l=9.08265
xsp0 p1 gcp0 p0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrpf p0 mid vss sky130_fd_pr__res_high_po w=0.35 l=99.5404
xrc4 mid c4 vss res_xhigh_tc w=0.35 l=10.9287
xsc4 mid gcc4 c4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc3 c4 c3 vss res_xhigh_tc w=0.35 l=5.47878
xsc3 c4 gcc3 c3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc2 c3 c2 vss res_xhigh_tc w=0.35 l=2.75383
xsc2 c3 gcc2 c2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc1 c2 c1 vss res_xhigh_tc w=0.35 l=1.39135
xsc1 c2 gcc1 c1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc0 c1 c0 vss res_xhigh_tc w=0.35 l=0.710111
xsc0 c1 gcc0 c0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcf c0 vss vss res_xhigh_tc w=0.35 l=2.75383
xncp0 gcp0 cp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xncp1 gcp1 cp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xncp2 gcp2 cp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xncp3 gcp3 cp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xncp4 gcp4 cp4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xncc0 gcc0 cc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xncc1 gcc1 cc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xncc2 gcc2 cc2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xncc3 gcc3 cc3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xncc4 gcc4 cc4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends rdac
