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

## Testbench

tb/trim_bench.sv runs trim_search around the oscillator model tb/osc_table.sv. tb/trim_bench.py
builds its cases from the period model files tests/cases/model_*.json, one a corner, each written
by the trim bench at that corner, and writes the tables with tb/osc_model_table.py at 27 C and
1.8 V. Every model file gives two tables: card, with res_xhigh_po at its model card TC, and bare,
with the cc segments at the -1 ppm/C that ngspice gives the kit's res_xhigh_po without the
wrapper. The fixed part of the rdac keeps the card TC in both, because the model file does not
split it.

The trim code of a table is the code that the two-point trim takes from the model (the choice in
tools/trim.py), and dir holds the compound TC, from a plane through the codes within two steps of
it. The bench runs with WINDOW_LOG2 = 18 and SETTLE_US = 40 to keep the simulation short, so the
target is 268 and a cp step is about 3.5 counts.

| case | start code | target | ends |
|---|---|---|---|
| trim | trim code | 268 | nearest step |
| above | 4 cp steps above the trim code along dir | 268 | nearest step, walking down |
| below | 4 cp steps below, fewer near cp = 0 | 268 | nearest step, walking up |
| clamp_high | cp = 29 along dir | 5% below the count at cp = 31 | cp = 31 |
| clamp_low | cp = 2 along dir | 5% above the count at cp = 0 | cp = 0 |
| reset | as below | 268 | as below, after a reset in the second measurement of clamp_high |
| restart | as above | 268 | as above, after a start in the second measurement of clamp_low |

The expected step is found from the table. The count of a step is the window over the table's
period, and the search is followed with either integer within one edge of it, because the window
opens at any phase of osc. Where both can end the search, either step is accepted.

| check | passes when |
|---|---|
| done | done falls at start and is asserted within k (settle + window + 1) + 9 cycles, for k measurements |
| code | cp and cc equal those of the expected step |
| count | count lies within one edge of the window over the period |
| cr | cr equals cr_trim |
| held | done, cp, cc, cr and count are unchanged 32 cycles later |
| known | no output changes to X or Z after the first reset |
| reset | the reset values hold in reset and 16 cycles after it |
| tc | the compound TC of the result lies within 1.5 cc steps of the trim code's, where no clamp is expected |

    python3 tb/trim_bench.py        # prints failures = N, checks = M, unknown_outputs = N

The run folder is SIGNOFF_DIR when set, or else a new temporary folder, and trim_cases.txt in it
lists every case. unknown_outputs is the reset test's figure. A missing model file, an unparsed
line or a simulation that crashes or runs over 150 s ends the command with exit code 1.
tests/faults/trim_search_cc_rounds_down.patch makes cc round down, and the bench counts failures
with it applied.

Note that SETTLE_LAST is WINDOW_LOG2 bits wide, so a SETTLE_US whose cycles exceed 2**WINDOW_LOG2
is cut short without a warning. The defaults are far from it.
