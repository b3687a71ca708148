* Behavioural stand-in for the oscillator, for the tests of the brownout bench's measurement.
* It has the bench's ports and the inner nets that the bench drives, and a clock with a known
* restart: a clock of period fake_before until the dip, nothing until the supply's nominal
* return plus fake_delay, then a clock of period fake_after whose first rising edge is at that
* time. With fake_follow = 1, clk rises with the returning supply, crossing half of it
* 2.5 ns before the nominal return, about 1 ns before vdd reaches 1.618 V, and falls 5 us
* later, as a clock stage can while the supply comes back. With fake_burst = 1, edges 5 us apart sit 20
* to 40 us after the return. rtop is fake_rtop before the nominal return and fake_rtop_after
* from 1 us after it. Edges take 100 ns, so that the transient has no jump to resolve. The
* test sets the parameters.

.param fake_return = 'tdip + tfall + hold + trise'

.subckt fakecore vdd vss
rs xref_s vss 10meg
rrst rst vss 10meg
rhold xbuf_hold vss 10meg
rrsw rsw vss 10meg
.ends

.subckt osc32k vdd vss cp0 cp1 cp2 cp3 cp4 cc0 cc1 cc2 cc3 cc4 cr clk
xcore vdd vss fakecore
.func wave(x, period) { min(1, max(0, min(x - period*floor(x/period),
+                       period/2 - (x - period*floor(x/period)))/100n)) }
bclk clk vss v = 1.8*(
+   (time < tdip) * wave(time, fake_before)
+ + (time > fake_return + fake_delay) * wave(time - fake_return - fake_delay, fake_after)
+ + fake_follow * min(1, max(0, (time - fake_return + 52.5n)/100n)) * min(1, max(0, (fake_return + 5u - time)/100n))
+ + fake_burst * (time > fake_return + 20u) * (time < fake_return + 40u) * wave(time - fake_return - 20u, 5u))
rclk clk vss 1meg
brtop rtop vss v = fake_rtop + (fake_rtop_after - fake_rtop)*min(1, max(0, (time - fake_return)/1u))
rrtop rtop vss 1meg
rload vdd vss 1meg
.ends
