# trim_search

trim_search sets the oscillator's trim codes after the two-point trim. It runs on the radio's
32 MHz reference clock, counts the oscillator's rising edges over a fixed window of reference
cycles and steps the codes along the direction that the two-point trim chose, until the count
is nearest the target. Moving along that direction keeps the compound resistor TC, where moving
cp alone or both codes by one step together would change it.

At step s the codes are

    cp = cp_trim + s
    cc = cc_trim + round(s * dir)

with both clamped to 0 to 31. The rounding is to the nearest code, with halves rounded up
(towards positive infinity). cr stays at cr_trim for the whole search.

## Ports

| port | direction | width | function |
|---|---|---|---|
| clk | input | 1 | reference clock, REF_HZ |
| rst | input | 1 | synchronous reset, active high |
| start | input | 1 | starts a search, or restarts one in progress |
| osc | input | 1 | oscillator output, asynchronous to clk |
| cp_trim | input | 5 | cp from the two-point trim, bit 0 first |
| cc_trim | input | 5 | cc from the two-point trim |
| cr_trim | input | 1 | cr from the two-point trim |
| dir | input | 8 | cc steps per cp step, signed fixed point (below) |
| target | input | COUNT_WIDTH | expected count over one window |
| cp | output | 5 | res_high_po string code |
| cc | output | 5 | res_xhigh_po string code |
| cr | output | 1 | Cint range segment |
| count | output | COUNT_WIDTH | last count measured |
| done | output | 1 | the search has ended, held until the next start |

The trim inputs, dir and target must be held from start until done. Every output is driven by a
register, so the codes reach the oscillator without glitches.

## Direction format

dir is a two's complement number with 4 fraction bits, so it ranges from -8 to +7.9375 in steps
of 0.0625.

| field | bits | weight |
|---|---|---|
| sign | dir[7] | -8 |
| integer | dir[6:4] | 4, 2, 1 |
| fraction | dir[3:0] | 1/2, 1/4, 1/8, 1/16 |

For example, 1.5 cc steps per cp step is 8'h18 and -0.75 is 8'hF4.

## Parameters

| parameter | default | function |
|---|---|---|
| REF_HZ | 32_000_000 | reference clock frequency in Hz |
| WINDOW_LOG2 | 20 | the window is 2**WINDOW_LOG2 reference cycles (32.77 ms) |
| SETTLE_US | 300 | wait after each code change before the window opens, in us |
| COUNT_WIDTH | 12 | width of target and count |
| RESET_CP | 26 | cp after reset |
| RESET_CC | 13 | cc after reset |

The target is f * 2**WINDOW_LOG2 / REF_HZ, rounded. At 32.768 kHz with the defaults it is
1073.74, so target = 1074 (12'h432). One count is then 0.093% of the frequency, about a
sixteenth of one cp step (about 1.5%). The count saturates at 2**COUNT_WIDTH - 1, which is
125 kHz with the defaults.

## Search

The osc input passes two synchroniser flops, and a third flop detects its rising edge. Each
measurement waits SETTLE_US after the codes change and then counts the edges over the window,
so one step takes 33.07 ms with the defaults.

The search is stepwise and starts at s = 0. When the first count equals the target the search
ends there. Otherwise a count above the target (the oscillator too fast) moves s up, which
raises the resistance, and a count below it moves s down. The search keeps that heading until
the count reaches or crosses the target, and then ends at whichever of the last two steps
gave the count nearest the target. A tie goes to the later step. It also ends when cp reaches
0 or 31 in the heading. At the end, cp, cc and count hold the values of the chosen step and
done is asserted.

The search assumes that the frequency falls as s rises. This holds for dir of zero or above,
where both codes raise the resistance. For a negative dir, the cp string must outweigh the cc
string along the direction.

cc is clamped, so along a direction where cc reaches 0 or 31 before cp does, the further steps
move cp alone and no longer hold the TC.

## Reset

After reset cp = RESET_CP, cc = RESET_CC, cr = 0, count = 0 and done = 0. These values are
known from the first clock edge in reset, whatever the inputs and osc carry, and stay so with
start low.

## Verification

The reset test drives every input and osc to X, Z, 0 and 1 in turn, and counts the output bits
that are X or Z after the first clock in reset, at the end of reset and five clocks later. Its
own tests plant a register without reset and an output taken from an input, and expect both
to be seen.

    python3 tb/reset_test.py                 # prints unknown_outputs = N
    python3 -m pytest tb flow

tb/osc_table.sv models the oscillator for a testbench. It reads 2048 half-periods in ps, in
hex, indexed by {cr, cp, cc}, from the file given as +osc_table=FILE.

The layout is run by flow/run.py on OpenROAD-flow-scripts for sky130hd, with the slow
(ss_100C_1v60) and fast (ff_n40C_1v95) Liberty, 5% early and late derates and a hold margin of
0.1 ns. The run folder is SIGNOFF_DIR when set, or else a new temporary folder.

    python3 flow/run.py                      # prints setup_slack_ns, hold_slack_ns, route_violations
    python3 flow/run.py --reports FOLDER     # reads the reports of an earlier run

setup_slack_ns is the worst setup slack of the routed design at the slow corner, hold_slack_ns
the worst hold slack at the fast corner, and route_violations the sum of the detailed router's
violations and the nets that break the antenna rule.
