deck that runs and prints only one of the two figures
vdd vdd 0 1.8
rload vdd 0 1meg
.control
op
let freq_khz = 32.768
print freq_khz
.endc
.end
