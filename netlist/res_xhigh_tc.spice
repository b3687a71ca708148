* res_xhigh_po with the model card's body temperature coefficient
.subckt res_xhigh_tc r0 r1 sub w=0.35 l=10
.param tc1card = {-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}
.param tc2card = 2.7e-6

xbody r0 mid sub sky130_fd_pr__res_xhigh_po w={w} l={l}

* ngspice turns the kit's body into a behavioural resistor and drops the tc1 and tc2 of
* its model card (-2470 ppm/C at nominal sheet resistance). The series voltage restores
* them from the kit's own body drop, so mismatch, corners and voltage terms stay the kit's.
btc mid r1 v = {v(r0, mid)*(tc1card*(temper - 25) + tc2card*(temper - 25)*(temper - 25))}
.ends res_xhigh_tc
