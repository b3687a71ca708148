# osc32k

osc32k is a 32.768 kHz relaxation oscillator on SKY130 for the sleep clock of a Bluetooth Low
Energy radio. It runs from 1.62 to 1.98 V over 0 to 70 C, draws about 127 nW at typical, and
holds its frequency over temperature after a two-point trim. The comparator is not made fast.
Its delay is kept CTAT and linear by a PTAT bias, and it cancels the PTAT RC time of the core,
following A 0.4-V 0.93-nW/kHz Relaxation Oscillator Exploiting Comparator Temperature-Dependent
Delay (Jiang et al., Sections II and III).

```
            +--------------------------- core ------------------------------+
 cp[4:0] -->|  ref: beta multiplier  vbn,vbp   chg: PMOS mirror  voutp      |
 cc[4:0]    |  + PD-AMP + start-up  -------->  + MIM Cint        ---->  cmp |--> buf --> clk
 cr  ------>|        | rtop                    + range segment      CG+CS   |      |
   |        |        |                         + discharge <--rst--         |  rst |
   v        |        |                                                      |<-----+
  rdac -----+--------+                                                      |
 (res_high_po and res_xhigh_po strings)  +-----------------------------------+
```

The reference forces Iref through the RDAC, so Vref = Iref R is PTAT (about 1.19 UT ln 8,
64 mV at 27 C). The charging mirror sources 2 Iref into Cint through the common-gate device
M6. When Vint reaches Vref, M6 starves, voutp rises, and a small lvt common-source stage
trips. Two current-starved stages set a latch (rst), which clamps voutp, fires the discharge
switch through its own driver and starts a timer: 3 Iref charges a small capacitor to the
threshold of a unit at Iref, so the reset pulse scales with Iref and not with the supply. The
period is Cint R / 2 plus the comparator, buffer and reset delays, which all scale as R and
are CTAT. The res_high_po string (cp) trims frequency, the res_xhigh_po string (cc) trims the
compound resistor TC, 989 kohm of res_generic_po in the fixed part lifts the reachable TC
window, and cr adds a third of Cint for corners whose RC is low. A detector of the
reference current re-arms the start-up whenever the reference stops, and every fast return of
the supply after a dip empties the start-up capacitor, so the reference restarts as at
power-up.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| cp0 to cp4 | input | res_high_po string code, bit 0 first, static CMOS levels |
| cc0 to cc4 | input | res_xhigh_po string code, bit 0 first |
| cr | input | Cint range segment, 1 = on |
| clk | output | a low pulse of about 0.8 us each period, 10 fF load |

The nominal code, at which typical runs near 32.768 kHz untrimmed, is cp = 26, cc = 13,
cr = 0. The slow corner trims to lower cp and the fast corner sets cr, so the nominal code
sits high in the cp string.

## Results

The figures below come from one CI run (.ci/run on a clean clone with an empty HOME,
`signoff run` on each configuration) at commit 479af65, taken from the run's spec/table.md;
doc/datasheet.rst gives every value of that run with its curves. It exited 0 in 55 min 48 s,
with SIGNOFF PASS for core and SIGNOFF OPEN for osc32k, every failure of which stands on the
pending list. Every row simulated Magic's extraction of the drawn
core (build/layout/core.gds) with the schematic RDAC, which has no layout yet; signoff labels
such rows "on the schematic" for the RDAC's sake. The detector rows simulate the schematic of
ref alone, since the bench reads device currents by name. The model rows compare the period
model with the extracted core. The logic rows come from Icarus and OpenROAD-flow-scripts.

| row | limit | worst | unit | where | status |
|---|---|---|---|---|---|
| oscillates at typical, nominal code | 29.5 to 36 | 31.98 | kHz | tt | met, extracted |
| oscillates at every corner, nominal code | 20 to 50 | 25.50 (25.50 to 41.05) | kHz | ss_cold | met, extracted |
| (1) trimmed frequency error, 27 C, 1.8 V | at most 1 | 0.215 (0.028 to 0.215) | % | ff_hot | met, extracted |
| (2) drift after trim, box 0 to 70 C | at most 150 | 31.7 (25.4 to 31.7) | ppm/C | ss_cold | met, extracted |
| stretch: drift after trim at typical | at most 80 | 25.4 | ppm/C | tt | met, extracted |
| (3) mismatch samples within 250 ppm/C | at least 0.9 | 1 (10 of 10) | | tt | met, extracted |
| (4) supply sensitivity after trim | at most 2 | 1.45 (1.24 to 1.45) | %/V | tt | met, extracted |
| (5) power | at most 300 | 126.8 | nW | tt | met, extracted |
| stretch: power | at most 150 | 126.8 | nW | tt | met, extracted |
| (6) first full cycle after 1.62 V | at most 3000 | 135.1 | us | ss_cold, 0 C | met, extracted |
| reference start-up within 5% | at most 1000 | 193.8 | us | ss_cold, 0 C | met, extracted |
| (7) reference loop phase margin | at least 55 | 79.5 | deg | ss_cold, 70 C | met, extracted |
| trim step | at most 1.6 | 1.536 | % | ff_hot | met (RDAC schematic) |
| model against transistors | at most 0.3 | 0.036 (0.023 to 0.036) | % | tt | met, period model against extracted |
| trim logic bench | 0 failures | 0 of 288 checks | | Icarus | met |
| trim logic unknown outputs after reset | 0 | 0 | | Icarus | met |
| trim logic setup slack, slow corner, 5% derate | at least 0 | 4.233 | ns | sky130hd | met, routed |
| trim logic hold slack, fast corner, 5% derate | at least 0 | 0.137 | ns | sky130hd | met, routed |
| trim logic routing and antenna violations | 0 | 0 | | sky130hd | met, routed |
| Vref / (UT ln 8) (project row) | 1.1 to 1.3 | 1.179 | | ss_cold, 70 C | met, extracted |
| res_xhigh_tc against the card TC (project row) | at most 20 | 5.37 | ppm/C | ff_hot | met (schematic device) |
| re-arm after vbn pulled to vss (project row) | at most 3000 | 1360.2 | us | ss_cold, 0 C | met, extracted |
| TC headroom after trim (project row) | at least 100 | 163.3 (163.3 to 224.3) | ppm/C | ss_cold | met, extracted |
| alpha_opt sigma, 10 samples (project row) | at most 100 | 124.4 | ppm/C | tt | missed after three attempts, extracted |
| vint residue at the end of reset (project row) | at most 50 | 5.95 | uV | ff_hot | met, extracted |
| rtop ripple over the ramp (project row) | at most 1 | 5.07 (4.51 to 5.07) | % | ff_hot | missed after three attempts, extracted |
| detector trip, share of Iref (project row) | 2 to 25 | 4.32 to 16.46 | % | ss_cold and ff_hot | met (schematic of ref) |
| detector current (project row) | at most 1 | 0.881 | nA | tt | met (schematic of ref) |
| restart after a supply dip (project row) | at most 3000 | 163.6 (95.3 to 163.6) | us | ss_cold | met, extracted |
| rtop after a supply dip (project row) | at most 5 | 0.0025 | % | ss_cold | met, extracted |
| model against transistors, 10 samples (project row) | at most 0.3 | 0.120 (0.014 to 0.120) | % | tt, sample 6 | met, period model against extracted |
| trimmed frequency error, 10 samples (project row) | at most 1 | 0.519 (0.051 to 0.519) | % | tt, sample 10 | met, extracted |
| drawn core with the schematic RDAC, nominal code (core) | 20 to 50 | 25.50 (25.50 to 41.05) | kHz | ss_cold | met, extracted |

In that run the trim chose cp = 24, cc = 12, cr = 0 at tt, cp = 4, cc = 11, cr = 0 at ss_cold
and cp = 24, cc = 16, cr = 1 at ff_hot; alpha_opt at cr = 0 was 376, 347 and 404 ppm/C, and
over the ten samples at tt it ran from 182 to 510 ppm/C. The delay share at tt is 12.8% (osc
bench, extracted), against the 9% aimed at. The drawn core passes DRC in KLayout and Magic and
LVS in netgen, and its planted fault (an M6 unit wired to n2) is caught by LVS (signoff run
signoff/core.toml in the same run). The two start-up faults and the trim_search fault are
caught; the circuit fault for the period model is not built (pending list). The oscillator
restarts after every case of the brownout bench within 164 us at every corner, and after every
point of the grid of supply dips run outside CI within 187 us (doc/verification.rst).
`make osc` in the same clone printed 33.37 kHz and 111.9 nW (schematic, tt) and exited 0.

## Sign-off

The project is judged by `signoff`, the sign-off command installed on this machine kind, which
the project needs but does not contain. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands on the pending list, signoff/pending,
with its reason. The limits are the specification's, copied unchanged to
signoff/osc32k.limits.toml and included by signoff/osc32k.toml, which names the cells, benches
and project rows. signoff/core.toml holds the drawn core (kind analog): DRC in KLayout and
Magic, LVS by netgen, and the osc bench on Magic's extraction of the core.

## Use

On a fresh machine of this kind, each of these commands installs what it needs and then runs:

```
make osc     # the whole oscillator at typical: prints freq_khz and power_nw
make test    # the main job, signoff run on every configuration, then the project's own tests
```

The machine provides ngspice, Magic, netgen, KLayout, Icarus Verilog, Yosys and
OpenROAD-flow-scripts with the SKY130 kit; `make setup` stops with the name of any that is
missing.

`make osc` runs benches/osc.sp as a plain ngspice deck (tools/osc.py) on the schematic netlists
with the kit's model library at tt, as an integrator would. It exits 0 when the oscillator ran
and printed its figures, and 1 when ngspice fails or a figure is missing. The rows of the
specification are judged by `signoff` on the extracted core, not by this run.

`make tables` builds the gm/ID, switch, delay and resistor tables under build/tables from
ngspice sweeps, and `make rdac` writes netlist/rdac.spice from them. `python3 layout/core.py
--extract` draws the core into build/layout/core.gds and prints the extracted wiring of voutp
and vint against their budget. `make convergence` compares the trim bench's time step and
reltol with a 1 ns step (about 20 minutes, outside CI). `make brownout-grid` runs supply dips
over a grid of depths, holds and slow falls and rises, outside CI (BROWNOUT_GRID=quick for a
reduced grid, or a comma-separated list of points such as dip600_hold1u). `make jitter`
estimates the period jitter from .noise at each corner on the extracted core, and
`python3 tools/datasheet.py --run build/signoff/osc32k --commit C` draws the datasheet's
curves and writes its figure table from a sign-off run.

## Trim and the period model

The trim bench (tools/trim.py) does at each corner and sample what a production trim does with
the part: it measures the oscillator at 0 and 70 C at the probe code cp = 13, cc = 13, cr = 0,
corrects the period model with those two periods (a period scale and a TC offset), and lets the
model choose cp, cc and cr for 32.768 kHz at 27 C and zero predicted TC. The model
(model/period.py) is T = tau_RC + kappa tau1 + tau_SW + tau_buf + tau_rst, with the terms of
the published design's Section II. Its resistances come from the rdac simulated at the corner at
0, 27 and 70 C, and its other parameters from the phases of the period (end of reset to the
trip, trip to cmpo, cmpo to the next reset, the reset pulse) at three codes at 27 C in a block
session of the same netlist and mismatch draw. The transistors then check the chosen code.
`make trim-map` writes the reachable (R, TC) set of the rdac at each corner with res_xhigh_po
at its card TC and at ngspice's, and the model's drift over the whole trim space.
doc/datasheet.rst gives the figures and curves.

## Trim logic

rtl/trim_search.sv searches the trim codes on the radio's 32 MHz reference clock along the
direction that the two-point trim chose (rtl/README.md gives its ports, search and testbench).
In CI, tb/trim_bench.py runs it in Icarus around tables of the period model for both resistor
TCs and every corner's model file, and runs the reset test with every input unknown (rows
trim_logic_bench and trim_logic_reset); flow/run.py takes it through OpenROAD-flow-scripts for
sky130hd at the slow and fast corners with a 5% derate (rows trim_logic_setup_slack,
trim_logic_hold_slack and trim_logic_routing).

## Layout of the repository

| folder | contents |
|---|---|
| netlist | one SPICE subcircuit a block: ref, chg, cmp, buf, rdac, res_xhigh_tc, core, osc32k |
| benches | ngspice decks: osc, cmpbuf, ref, loop, startup, rdac, rtc, detector, brownout |
| model | the period model |
| tools | tables, RDAC generator, measurements, the trim command, trim map, jitter estimate, datasheet plots, convergence study |
| layout | gdstk script of the drawn core and the test of its wiring report |
| rtl | trim_search, the trim-search state machine |
| tb | trim_search's self-checking bench on tables of the period model, and its reset test |
| flow | OpenROAD-flow-scripts configuration and runner for trim_search on sky130hd |
| tests | pytest tests, with inputs in tests/cases |
| doc | datasheet and its plots, design review, design failures, verification notes, layout picture |
| signoff | configuration, locked limits and the pending list |
