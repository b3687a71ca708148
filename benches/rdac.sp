rdac: code steps, span and compound temperature coefficient of the trim resistor

.param vdd=1.8
vdd vdd 0 {vdd}

* 10 nA from a pmos mirror
iref bias 0 10n
xpd bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpm drain bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmeter drain rtop 0

* code pins through 10k
vcp0 dcp0 0 0
vcp1 dcp1 0 0
vcp2 dcp2 0 0
vcp3 dcp3 0 0
vcp4 dcp4 0 0
vcc0 dcc0 0 0
vcc1 dcc1 0 0
vcc2 dcc2 0 0
vcc3 dcc3 0 0
vcc4 dcc4 0 0
rcp0 dcp0 cp0 10k
rcp1 dcp1 cp1 10k
rcp2 dcp2 cp2 10k
rcp3 dcp3 cp3 10k
rcp4 dcp4 cp4 10k
rcc0 dcc0 cc0 10k
rcc1 dcc1 cc1 10k
rcc2 dcc2 cc2 10k
rcc3 dcc3 cc3 10k
rcc4 dcc4 cc4 10k

xdut vdd 0 rtop cp0 cp1 cp2 cp3 cp4 cc0 cc1 cc2 cc3 cc4 rdac

.control
* gmin stepping first, because plain Newton can settle a res_xhigh_po string on a false
* solution with inner nodes near +-100 V and almost no voltage across the string
option noopiter
let high = @vdd[dc]

* jobs 0 to 127 step cp with cc at 0 and 31, then cc with cp at 0 and 31, job 128 is the
* nominal code, all at the corner temperature. Jobs 129 to 224 step both codes together
* at 0, 27 and 70 C, which the tc window splits at mid into the two strings.
let jobs = 225
let pcodes = vector(jobs)*0
let ccodes = vector(jobs)*0
let celsius = vector(jobs)*0 - 1
let index = 0
foreach sweep 0 1
  foreach other 0 31
    let code = 0
    while code < 32
      let pcodes[index] = code*(1 - $sweep) + $other*$sweep
      let ccodes[index] = $other*(1 - $sweep) + code*$sweep
      let index = index + 1
      let code = code + 1
    end
  end
end
let pcodes[index] = 26
let ccodes[index] = 13
let index = index + 1
foreach hot 0 27 70
  let code = 0
  while code < 32
    let pcodes[index] = code
    let ccodes[index] = code
    let celsius[index] = $hot
    let index = index + 1
    let code = code + 1
  end
end

let total = vector(jobs)*0
let ctat = vector(jobs)*0
let failures = 0
let index = 0
while index < jobs
  let pc = pcodes[index]
  let cc = ccodes[index]
  let hot = celsius[index]
  if hot ge 0
    option temp=$&hot
  end
  foreach bit 0 1 2 3 4
    alter vcp$bit dc = high*(floor(pc/2^$bit) - 2*floor(pc/2^($bit + 1)))
    alter vcc$bit dc = high*(floor(cc/2^$bit) - 2*floor(cc/2^($bit + 1)))
  end
  op

  * sane point: string voltage inside the supply, mirror current near 10 nA, nodes falling
  let vtop = v(rtop)
  let amps = i(vmeter)
  let wrong = (vtop le 0) + (vtop ge high) + (amps lt 5n) + (amps gt 20n)
  let above = vtop
  foreach node p4 p3 p2 p1 p0 mid c4 c3 c2 c1 c0
    let wrong = wrong + (v(xdut.$node) lt -1m) + (v(xdut.$node) gt above + 1m)
    let above = v(xdut.$node)
  end
  if wrong > 0
    echo Error: false operating point at cp = $&pc, cc = $&cc, rtop at $&vtop V with $&amps A
    let failures = failures + 1
  end
  let total[index] = vtop/amps
  let ctat[index] = v(xdut.mid)/amps
  let index = index + 1
end

* one-lsb steps as a share of the lower total of each pair, either sign
let worst = 0
foreach run 0 1 2 3
  let first = 32*$run
  let lower = total[first, first + 30]
  let upper = total[first + 1, first + 31]
  let smaller = (lower + upper - abs(upper - lower))/2
  let worst = (worst + vecmax(abs(upper - lower)/smaller) + abs(worst - vecmax(abs(upper - lower)/smaller)))/2
end
let sweeps = total[0, 127]
let step_pct = 100*worst
let span = vecmax(sweeps)/vecmin(sweeps)
let r_nominal_mohm = total[128]/1e6

* each string at 0, 27 and 70 C, then the box tc of every code pair near the nominal total
let rc0 = ctat[129, 160]
let rc27 = ctat[161, 192]
let rc70 = ctat[193, 224]
let rp0 = total[129, 160] - rc0
let rp27 = total[161, 192] - rc27
let rp70 = total[193, 224] - rc70
let nominal = rp27[26] + rc27[13]
let tc_nominal_ppm = 1e6*(rp70[26] + rc70[13] - rp0[26] - rc0[13])/(70*nominal)
let tc_window_lo = 1e9
let tc_window_hi = -1e9
let pc = 0
while pc < 32
  let sum27 = rp27[pc] + rc27
  let tc = 1e6*(rp70[pc] + rc70 - rp0[pc] - rc0)/(70*sum27)
  let outside = abs(sum27/nominal - 1) gt 0.02
  let low = vecmin(tc + 1e9*outside)
  let top = vecmax(tc - 1e9*outside)
  let tc_window_lo = (tc_window_lo + low - abs(tc_window_lo - low))/2
  let tc_window_hi = (tc_window_hi + top + abs(tc_window_hi - top))/2
  let pc = pc + 1
end

if failures > 0
  echo Error: $&failures operating points out of range, no figures
else
  print step_pct span r_nominal_mohm tc_nominal_ppm tc_window_lo tc_window_hi
end
.endc
.end
