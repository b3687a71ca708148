# osc32k

osc32k is a 32.768 kHz relaxation oscillator on SKY130 for the sleep clock of a Bluetooth Low
Energy radio. It runs from 1.62 to 1.98 V over 0 to 70 C, draws about 115 nW at typical, and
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
reference current re-arms the start-up whenever the reference stops.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| cp0 to cp4 | input | res_high_po string code, bit 0 first, static CMOS levels |
| cc0 to cc4 | input | res_xhigh_po string code, bit 0 first |
| cr | input | Cint range segment, 1 = on |
| clk | output | a low pulse of about 0.5 us each period, 10 fF load |

The nominal code, at which typical runs near 32.768 kHz untrimmed, is cp = 26, cc = 13,
cr = 0. The slow corner trims to lower cp and the fast corner sets cr, so the nominal code
sits high in the cp string.

## Results

The figures below come from one CI run (.ci/run on a clean clone with an empty HOME,
`signoff run` on each configuration) at commit 5062f65, taken from the runs' spec/table.md.
Every figure of signoff/osc32k.toml is from ngspice on the schematic with estimated wire
loads. The last row is from signoff/core.toml, which simulates Magic's extraction of the drawn
core with the schematic RDAC. Rows marked missed or not measured stand on the pending list.

| row | limit | worst | unit | where | status |
|---|---|---|---|---|---|
| oscillates at typical, nominal code | 29.5 to 36 | 32.90 | kHz | tt | met |
| oscillates at every corner, nominal code | 20 to 50 | 26.05 (26.05 to 42.42) | kHz | ss_cold | met |
| (1) trimmed frequency error, 27 C, 1.8 V | at most 1 | 0.382 | % | tt | met |
| (2) drift after trim, box 0 to 70 C | at most 150 | 28.3 (23.7 to 28.3) | ppm/C | ss_cold | met |
| stretch: drift after trim at typical | at most 80 | 23.7 | ppm/C | tt | met |
| (3) mismatch samples within 250 ppm/C | at least 0.9 | 1 (10 of 10) | | tt | met |
| (4) supply sensitivity after trim | at most 2 | 0.65 (0.30 to 0.65) | %/V | tt | met |
| (5) power | at most 300 | 113.1 | nW | tt | met |
| stretch: power | at most 150 | 113.1 | nW | tt | met |
| (6) first full cycle after 1.62 V | at most 3000 | 94.8 | us | ss_cold, 0 C | met |
| reference start-up within 5% | at most 1000 | 144.1 | us | ss_cold, 0 C | met |
| (7) reference loop phase margin | at least 55 | 84.4 | deg | ss_cold, 70 C | met |
| trim step | at most 1.6 | 1.536 | % | ff_hot | met |
| model against transistors | at most 0.3 | 0.170 | % | tt | met by the linear stand-in fit |
| trim logic bench, reset, slack, routing | | | | | not measured (trim_search not built) |
| Vref / (UT ln 8) (project row) | 1.1 to 1.3 | 1.179 | | ss_cold, 70 C | met |
| res_xhigh_tc against the card TC (project row) | at most 20 | 5.37 | ppm/C | ff_hot | met |
| re-arm after vbn pulled to vss (project row) | at most 3000 | 306.3 | us | ss_cold, 0 C | met |
| TC headroom after trim (project row) | at least 100 | 113.6 (113.6 to 225.1) | ppm/C | ff_hot | met |
| alpha_opt sigma, 10 samples (project row) | at most 100 | 93.7 | ppm/C | tt | met |
| vint residue at the end of reset (project row) | at most 50 | 2.58 | uV | ff_hot | met |
| rtop ripple over the ramp (project row) | at most 1 | 5.22 (4.59 to 5.22) | % | ff_hot | missed |
| extracted core oscillates, nominal code (core) | 20 to 50 | 25.29 (25.29 to 40.74) | kHz | ss_cold | met (extracted) |

In that run the trim chose cp = 26, cc = 13, cr = 0 at tt, cp = 5, cc = 12 at ss_cold and
cp = 25, cc = 17, cr = 1 at ff_hot; alpha_opt was 366, 346 and 386 ppm/C, and over the ten
samples at tt it ran from 172 to 486 ppm/C. The delay share at tt is 11.5% (osc bench,
schematic), against the 9% aimed at. The nominal code is cp = 26, the code that tt trims to,
since six Cint units put tt at 37.61 kHz on the old nominal code cp = 13 (CI at 0d1b009).

The buffer now lifts cmpo with a pull-up of about 32 Iref during reset, and its starved
stages carry about 32 Iref, so its delays on the drawn wiring no longer follow the supply
(2e30ede). The drawn core passes DRC in KLayout and Magic and LVS in netgen, and its planted
fault (an M6 unit wired to n2) is caught by LVS (signoff run signoff/core.toml at 2e30ede,
extracted 25.29 to 40.74 kHz on the nominal code). With core's layout key in a scratch copy,
the trim bench met every row at tt, ss_cold and ff_hot on the extracted core (supply 1.25 to
1.50 %/V, headroom 138 to 189 ppm/C), but the ten samples at tt gave an alpha_opt sigma of
145 ppm/C against 100. So the rows above still simulate the schematic with estimated wire
loads, and the extracted core waits on the pending list (doc/verification.rst gives the
runs).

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

`make osc` runs benches/osc.sp as a plain ngspice deck (tools/osc.py) on the schematic netlists
with the kit's model library at tt, as an integrator would. It exits 0 when the oscillator ran
and printed its figures, and 1 when ngspice fails or a figure is missing. The rows of the
specification are judged by `signoff` on the extracted core, not by this run.

`make tables` builds the gm/ID, switch, delay and resistor tables under build/tables from
ngspice sweeps, and `make rdac` writes netlist/rdac.spice from them. `python3 layout/core.py
--extract` draws the core into build/layout/core.gds and prints the extracted wiring of voutp
and vint against their budget. `make convergence` compares the trim bench's time step and
reltol with a 1 ns step (about 20 minutes, outside CI).

## Layout of the repository

| folder | contents |
|---|---|
| netlist | one SPICE subcircuit a block: ref, chg, cmp, buf, rdac, res_xhigh_tc, core, osc32k |
| benches | ngspice decks: osc, cmpbuf, ref, loop, startup, rdac, rtc |
| tools | tables, RDAC generator, measurements, the trim command and the convergence study |
| layout | gdstk script of the drawn core and the test of its wiring report |
| tests | pytest tests, with inputs in tests/cases |
| doc | design review, design failures, verification notes, layout picture |
| signoff | configuration, locked limits and the pending list |
