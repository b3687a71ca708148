deck that places a cell no netlist defines
vdd vdd 0 1.8
xdut vdd 0 no_such_cell
.control
op
let freq_khz = 32.768
let power_nw = 100
print freq_khz power_nw
.endc
.end
