# osc32k

osc32k is a 32.768 kHz relaxation oscillator on SKY130 for the sleep clock of a Bluetooth Low
Energy radio. It runs from 1.62 to 1.98 V over 0 to 70 C, draws about 128 nW at typical, and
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
window, and cr adds two sevenths of Cint for corners whose RC is low. A detector of the
reference current re-arms the start-up whenever the reference stops.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| cp0 to cp4 | input | res_high_po string code, bit 0 first, static CMOS levels |
| cc0 to cc4 | input | res_xhigh_po string code, bit 0 first |
| cr | input | Cint range segment, 1 = on |
| clk | output | a low pulse of about 0.5 us each period, 10 fF load |

The nominal code is cp = 13, cc = 13, cr = 0.

## Results

All figures are from ngspice on the schematic (no layout is drawn yet), from one
`signoff run signoff/osc32k.toml` at commit b944fce, taken from the run's spec/table.md.
Rows marked missed or not measured stand on the pending list.

| row | limit | worst | unit | where | status |
|---|---|---|---|---|---|
| oscillates at typical, nominal code | 29.5 to 36 | 33.158 | kHz | tt | met |
| oscillates at every corner, nominal code | 20 to 50 | 27.04 (27.04 to 42.08) | kHz | ss_cold | met |
| (1) trimmed frequency error, 27 C, 1.8 V | at most 1 | 0.427 | % | tt | met |
| (2) drift after trim, box 0 to 70 C | at most 150 | 44.2 | ppm/C | ff_hot | met |
| stretch: drift after trim at typical | at most 80 | 41.9 | ppm/C | tt | met |
| (3) mismatch samples within 250 ppm/C | at least 0.9 | 0.9 (9 of 10) | | tt | met |
| (4) supply sensitivity after trim | at most 2 | 2.46 (1.46 to 2.46) | %/V | ss_cold | missed |
| (5) power | at most 300 | 127.5 | nW | tt | met |
| stretch: power | at most 150 | 127.5 | nW | tt | met |
| (6) first full cycle after 1.62 V | at most 3000 | 111.7 | us | ss_cold, 0 C | met |
| reference start-up within 5% | at most 1000 | 163.8 | us | ss_cold, 0 C | met |
| (7) reference loop phase margin | at least 55 | 87.3 | deg | ss_cold, 70 C | met |
| trim step | at most 1.6 | 1.507 | % | ff_hot | met |
| model against transistors | at most 0.3 | 0.355 | % | ss_cold | missed |
| trim logic bench, reset, slack, routing | | | | | not measured (trim_search not built) |
| Vref / (UT ln 8) (project row) | 1.1 to 1.3 | 1.184 | | ss_cold, 70 C | met |
| res_xhigh_tc against the card TC (project row) | at most 20 | 5.37 | ppm/C | ff_hot | met |

At typical the trim chose cp = 20, cc = 1, cr = 0, and the optimum compound resistor TC
(alpha_opt) was 480 ppm/C, near the top of the reachable window (-75 to 493 ppm/C).

## Sign-off

The project is judged by `signoff`, the sign-off command installed on this machine kind, which
the project needs but does not contain. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands on the pending list, signoff/pending,
with its reason. The limits are the specification's, copied unchanged to
signoff/osc32k.limits.toml and included by signoff/osc32k.toml, which names the cells, benches
and project rows.

## Use

On a fresh machine of this kind, each of these commands installs what it needs and then runs:

```
make osc     # the whole oscillator at typical: prints freq_khz and power_nw
make test    # signoff run on every configuration, then the project's own tests
```

`make tables` builds the gm/ID, switch, delay and resistor tables under build/tables from
ngspice sweeps, and `make rdac` writes netlist/rdac.spice from them.

## Layout of the repository

| folder | contents |
|---|---|
| netlist | one SPICE subcircuit a block: ref, chg, cmp, buf, rdac, res_xhigh_tc, core, osc32k |
| benches | ngspice decks: osc, ref, loop, startup, rdac, rtc |
| tools | tables, RDAC generator, measurements and the trim command |
| tests | pytest tests, with inputs in tests/cases |
| doc | design review, design failures, verification notes |
| signoff | configuration, locked limits and the pending list |
