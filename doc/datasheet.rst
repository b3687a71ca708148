osc32k datasheet
================

osc32k is a 32.768 kHz relaxation oscillator on SKY130 for the sleep clock of a Bluetooth Low
Energy radio. It runs from 1.62 to 1.98 V over 0 to 70 C, draws about 127 nW at typical, and
holds its frequency over temperature after a two-point trim. A beta-multiplier reference forces
Iref through a trimmed resistor string, so Vref = Iref R is PTAT, and a mirror charges Cint with
2 Iref until a common-gate comparator sees vint reach Vref. The comparator is slow on purpose.
Its delay scales with 1/Iref and is CTAT, and the compound TC of the resistor string is trimmed
so that the PTAT RC time cancels it, after A 0.4-V 0.93-nW/kHz Relaxation Oscillator
Exploiting Comparator Temperature-Dependent Delay (Jiang et al., Sections II and III).

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - cp0 to cp4
     - input
     - res_high_po string code (frequency), bit 0 first, static CMOS levels
   * - cc0 to cc4
     - input
     - res_xhigh_po string code (compound TC), bit 0 first
   * - cr
     - input
     - Cint range segment, 1 adds about 31% to the ramp
   * - clk
     - output
     - a low pulse of about 0.8 us each period (the reset pulse), rail to rail, 10 fF load

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - supply
     - 1.62 to 1.98 V
   * - temperature
     - 0 to 70 C
   * - trim
     - two-point, at 0 and 70 C and 1.8 V, then a frequency search at room temperature
   * - codes after reset (trim_search)
     - cp = 26, cc = 13, cr = 0
   * - area of the drawn core
     - 87,280 um2 (core.area_um2 of signoff/core.toml in the CI run at 479af65); the rdac has
       no layout yet

Trim
----

The trim is done once per part. The oscillator is measured at 0 and 70 C at the probe code
cp = 13, cc = 13, cr = 0. The period model (model/period.py), whose parameters come from
simulations of the same corner, is corrected by those two periods (a period scale and a TC
offset) and chooses cp, cc and cr for 32.768 kHz at 27 C and zero predicted TC. trim_search
(rtl/trim_search.sv) then counts the oscillator against the radio's 32 MHz reference and steps
the codes along the direction that keeps the compound resistor TC, so that the frequency is
set at room temperature without losing the TC.

The period model reads like its equations, one function a term:

    T = tau_RC + kappa tau1 + tau_SW + tau_buf + tau_rst

tau_RC = (Cint/k) R + tau_RC0 is the ramp, kappa tau1 the comparator's bandwidth delay with
tau1 = Co VA / (k Iref), tau_SW = sw tau_RC + tau_SW0 the switching-threshold delay, which goes
as Cint R, and tau_buf and tau_rst the buffers and the reset timer, each a charge over Iref
plus a fixed part. Iref = Vref / R with Vref PTAT. R(code) and its TC come from the rdac
simulated at 0, 27 and 70 C, and the other parameters from the phases of the period at three
codes at 27 C and 1.8 V (the probe code, cp = 21, and the probe code with cr set).

Figures
-------

The table gives every row of the specification and every project row, its limit, its figures
in the CI run at commit 479af65 (.ci/run on a clean clone with an empty HOME, `signoff run
signoff/osc32k.toml`, which ended SIGNOFF OPEN), and the netlist that made each figure:
extracted (Magic's extraction of the drawn core, capacitance only, with the schematic rdac),
schematic, model against extracted, Icarus or OpenROAD. Two project rows are missed, each after
three recorded attempts (doc/attempts): the spread of alpha_opt over the mismatch samples
(124.4 against 100 ppm/C) and rtop's ripple over the ramp (5.07 against 1%). In that run the
trim chose cp = 24, cc = 12, cr = 0 at tt, cp = 4, cc = 11, cr = 0 at ss_cold and cp = 24,
cc = 16, cr = 1 at ff_hot, and the drift after trim was 25.4, 31.7 and 30.0 ppm/C.

.. include:: datasheet_figures.rst

Curves
------

Each curve is drawn by tools/datasheet.py from the same sign-off run as the table.

.. figure:: plots/freq_vs_temp.png

   Frequency after trim against temperature at each corner's supply, against the value at
   27 C and 1.8 V. Solid: transistors, extracted core. Dashed: the corrected period model at
   the same supply, whose only supply term is the buffers', so it misses most of the step
   from 1.8 V to 1.62 or 1.98 V.

.. figure:: plots/freq_vs_supply.png

   Frequency after trim against supply at each corner's temperature.

.. figure:: plots/startup.png

   Start-up from supply ramps of 10 us and 1 ms at the corner with the slowest first cycle.

.. figure:: plots/trim_map.png

   The period model's drift over the trim space at each corner, with the 32.768 kHz contour
   and the chosen code.

.. figure:: plots/samples.png

   alpha_opt and drift after trim of the ten mismatch samples at tt.

.. figure:: plots/reach.png

   Reachable resistance and compound TC of the rdac at each corner, with res_xhigh_po at its
   model card TC and at the TC that ngspice gives it (`make trim-map`, rdac simulated at
   92a67fb, models of the CI run at 479af65).

.. figure:: core_layout.png

   The drawn core.

Period jitter
-------------

ngspice has no periodic noise analysis, so the period jitter is an estimate from .noise at
fixed operating points (tools/jitter.py, benches/noise.sp, `make jitter`). The core is held
with clk high and vint on a source at the comparator's trip. Three terms are converted to time
through the ramp slope and added as independent: the comparator's input noise at the trip over
its own noise bandwidth, the charging current's noise integrated over the ramp, and the kT/C
left on Cint when the discharge switch opens. Noise is counted from 1 Hz. The body of
res_xhigh_po is silent in ngspice (its behavioural resistor makes 2.3% of 4kTR), so its thermal
noise is added by a source across the string. The reference's slow noise moves the threshold
and the ramp together and largely cancels in the period, which the sum ignores, so the figure
is an upper estimate.

.. list-table::
   :header-rows: 1

   * - corner
     - period jitter, rms (estimate)
   * - tt
     - 46 ns (1520 ppm of the period)
   * - ss_cold
     - 59 ns (1930 ppm)
   * - ff_hot
     - 36 ns (1170 ppm)

These come from `make jitter` on the extracted core at commit 92a67fb, whose circuit is the
one of the CI run.

Changes from the published design
---------------------------------

.. list-table::
   :header-rows: 1

   * - published (0.18 um SOI, 0.4 V)
     - here (bulk SKY130, 1.8 V)
     - reason
   * - 0.4 V supply
     - 1.62 to 1.98 V
     - low-voltage SKY130 fails at the slow corner
   * - charge pump to -VDD for the rdac switches
     - dropped
     - 1.8 V gate drive gives Roff/Ron over 10^5
   * - boosted discharge switch
     - dropped
     - 1.8 V gate drive empties Cint in well under 1 us
   * - -20 to 70 C
     - 0 to 70 C
     - junction leakage on the integration node
   * - 1.22 kHz, beta = 2
     - 32.768 kHz, beta = 8, Vref about 64 mV
     - bulk devices lose the factor n, and a larger Vref lowers the weight of offsets
   * - comparator share 22%
     - comparator, buffers and reset about 13% of the period
     - the compound resistor TC reaches at most about +590 ppm/C
   * - dynamic-threshold inverters
     - current-starved inverters, a reset latch and a timer at 3 Iref, a clamp on voutp
     - a plain inverter driven by a slow edge draws microamps, and the reset must not follow
       the supply
   * - two resistor types with their own TCs
     - res_high_po over res_xhigh_po, with res_generic_po in the fixed part
     - the kit's resistors; res_generic_po raises the top of the TC window
   * - start-up once at power-up
     - a detector that re-arms the start-up while the mirrors carry no current, and a kick
       on every fast return of the supply
     - a supply dip can leave the reference in its zero-current state

Model card TC of res_xhigh_po
-----------------------------

The kit's model card gives res_xhigh_po a body TC1 of -2.47e-3 /C and TC2 of 2.7e-6 /C^2, but
ngspice turns the device into a behavioural resistor and drops them: the bare device reads
about -1 ppm/C. The cc string would then have no negative TC, and the reachable compound TC at
the nominal resistance narrows to about +495 to +580 ppm/C at tt (make trim-map), above the
alpha_opt of every corner. The project's wrapper res_xhigh_tc restores the card's TC as a series
voltage on the kit's own body drop, so the kit's corners, mismatch and voltage terms stay, and
the project row card_tc_restored holds it to the card within 20 ppm/C. Every figure here uses
the wrapper, so the design relies on silicon following the card. The trim_search bench also runs
with tables of the bare TC.
