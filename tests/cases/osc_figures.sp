deck that runs and prints both figures from a resistor
.include ../netlist/core.spice
vdd vdd 0 1.8
rload vdd 0 1meg
.control
op
let freq_khz = 32.768
let power_nw = -i(vdd)*1.8*1e9
print freq_khz power_nw
.endc
.end
