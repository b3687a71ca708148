rtc: res_xhigh_tc against the bare kit body and the model card's temperature coefficient

.param vdd=1.8
vdd vdd 0 {vdd}

* 10 nA a branch from a pmos mirror
iref bias 0 10n
xpd bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpw0 dw0 bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb0 db0 bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpw1 dw1 bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb1 db1 bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmw0 dw0 w0 0
vmb0 db0 b0 0
vmw1 dw1 w1 0
vmb1 db1 b1 0

* wrapper and bare body at the shortest and longest lengths of the rdac
xw0 w0 0 0 res_xhigh_tc w=0.35 l=3.71
xb0 b0 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=3.71
xw1 w1 0 0 res_xhigh_tc w=0.35 l=73.015
xb1 b1 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=73.015

* the card's tc1 at this corner, as a node that the control block can read
vcard card 0 {-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}
rcard card 0 1meg

.control
* gmin stepping first, because plain Newton can settle res_xhigh_po on a false solution
option noopiter
let high = @vdd[dc]
let wrapper = vector(8)*0
let bare = vector(8)*0
let tc1 = 0
let failures = 0
let slot = 0
foreach celsius 0 25 27 70
  option temp=$celsius
  op
  let tc1 = v(card)
  foreach length 0 1
    let volts = v(w$length)
    let amps = i(vmw$length)
    let wrong = (volts le 0) + (volts ge high) + (amps lt 5n) + (amps gt 20n)
    let wrapper[slot + 4*$length] = volts/amps
    let volts = v(b$length)
    let amps = i(vmb$length)
    let wrong = wrong + (volts le 0) + (volts ge high) + (amps lt 5n) + (amps gt 20n)
    let bare[slot + 4*$length] = volts/amps
    if wrong > 0
      echo Error: false operating point at $celsius C, length $length
      let failures = failures + 1
    end
  end
  let slot = slot + 1
end

* box slopes from 0 to 70 C against 27 C; the card's runs about 25 C with tc2 = 2.7e-6
let tc2 = 2.7e-6
let card0 = 1 + tc1*(0 - 25) + tc2*(0 - 25)^2
let card27 = 1 + tc1*(27 - 25) + tc2*(27 - 25)^2
let card70 = 1 + tc1*(70 - 25) + tc2*(70 - 25)^2
let card_slope = (card70 - card0)/(70*card27)
let card_tc_error_ppm = 0
let rel_error_25_ppm = 0
foreach length 0 1
  let first = 4*$length
  let slope = (wrapper[first + 3] - wrapper[first])/(70*wrapper[first + 2])
  let error = 1e6*abs(slope - card_slope)
  let card_tc_error_ppm = (card_tc_error_ppm + error + abs(card_tc_error_ppm - error))/2
  let error = 1e6*abs(wrapper[first + 1]/bare[first + 1] - 1)
  let rel_error_25_ppm = (rel_error_25_ppm + error + abs(rel_error_25_ppm - error))/2
end

if failures > 0
  echo Error: $&failures operating points out of range, no figures
else
  print card_tc_error_ppm rel_error_25_ppm
end
.endc
.end
