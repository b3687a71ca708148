Verification
============

Every figure on this page comes from ngspice on the schematic, except where a drawn and
extracted core is named,
through `signoff`, in the run named beside it. The corners are tt (1.8 V, 27 C), ss_cold
(ss, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 70 C, resistors and
capacitors low).

Benches
-------

.. list-table::
   :header-rows: 1

   * - bench
     - what it runs
     - prints
   * - osc
     - whole oscillator at the nominal code after a 10 us supply ramp, six periods after
       200 us
     - freq_khz, power_nw, ramp_share (end of reset to vint = rtop, over the period),
       delay_share, tau_cmp_ns (vint = rtop to cmpo falling), tau_buf_ns (cmpo falling to
       clk falling), tau_rst_ns (rst pulse), vint_residue_uv (vint as rst starts to fall),
       rtop_ripple_pct (peak-to-peak of rtop over the ramp, over its mean)
   * - cmpbuf
     - whole oscillator at the nominal code at 1.62, 1.8 and 1.98 V, one period after 300 us;
       no row uses it, so CI does not run it (`signoff sim signoff/osc32k.toml cmpbuf`)
     - tau_cmp_ns, tau_buf_ns, tau_rst_ns and vint_residue_uv at each supply,
       delay_supply_pct_per_v (change of the non-ramp part of the period over the range, as a
       share of the period per volt), residue_worst_uv
   * - trim
     - tools/trim.py: the rdac at 0, 27 and 70 C with the core placed unpowered before it; a
       block session at 27 C and 1.8 V (probe code 13, 13, 0, the code 21, 13, 0 and the probe
       with cr set) whose period phases give the model's parameters; one trim session that
       runs the probe code at 0 and 70 C, corrects the period model, lets it choose cp, cc and
       cr, and checks the chosen code on the transistors
     - freq_error_pct, drift_ppm_per_c, drift_within_250, supply_pct_per_v, model_error_pct,
       alpha_opt, tc_headroom_ppm, tc_window_lo, tc_window_hi, model_scale_ppm,
       model_tc_offset_ppm, model_drift_ppm_per_c
   * - logic
     - tb/trim_bench.py: trim_search in Icarus around tables of the period model (two a model
       file, at the card and the bare res_xhigh_po TC), then the reset test
     - failures, checks, unknown_outputs
   * - flow
     - flow/run.py: OpenROAD-flow-scripts for sky130hd, slow and fast Liberty, 5% derate
     - setup_slack_ns, hold_slack_ns, route_violations
   * - startup
     - supply ramps of 10 us and 1 ms through 100 ohm, then vbn pulled to vss for 1 us through
       a bench switch at 1 ms of a running oscillator, at a 250 ns maximum step
     - first_cycle_us, ref_settle_us (the worse ramp), rearm_us (release to the end of the
       first full clk cycle, printed only if clk ran before and still runs at the end)
   * - loop
     - Tian probe between vbp_amp and vbp, codes 0 and 31, loads held in the charging phase
     - phase_margin_deg, gain_margin_db, only when Iref is 7.5 to 30 nA
   * - rdac
     - every code of each string with the other at 0 and at 31
     - step_pct, span, r_nominal_mohm, tc_nominal_ppm, tc_window_lo, tc_window_hi
   * - ref
     - reference and RDAC at the nominal code
     - vref_mv, vref_ratio, iref_na
   * - rtc
     - res_xhigh_tc against the bare kit device and the model card
     - card_tc_error_ppm, rel_error_25_ppm
   * - detector
     - a running reference at the nominal code, and a second ref whose vbn is held at the
       first one's while a bench source lifts its vbp by 0.4 V over 3 ms; the schematic of
       ref, since it reads device currents by name
     - trip_share_pct (current of an M3 unit replica at the trip, over its running value),
       detector_na (detector and absolute bias once running), bias_pa, pulldown_pa
   * - brownout
     - running oscillator at the nominal code, 10 ns step and reltol 1e-5, one session a
       corner: 200 us dips to 0.6, 0.3 and 0 V, dips to 0 V with s held at 0.5 and 1.0 V, a
       500 us fall and rise to 0 V, rst, hold, clk and rsw held at mid-rail for the first
       20 us, and a dip to 0.6 V held 1 us, each after 400 us of running. Each run pauses 0.7 ms after the return and ends
       there once clk has held its period for 0.5 ms, else it runs to 3.1 ms after the
       return.
     - brownout_recovery_us (worst time from the return to 1.62 V to the clk edge after which
       every period stays within 1% of the period before the dip, printed only if every case
       has one), rtop_settle_pct (worst rtop over the last two periods of the run against
       its value before the dip), and both for each case

Results
-------

One .ci/run on a clean clone at commit e08bf63 gave the figures below (schematic, from the
trim bench's own record of each corner and sample).

.. list-table::
   :header-rows: 1

   * - corner or sample
     - code cp, cc, cr
     - freq error %
     - drift ppm/C
     - supply %/V
     - model error %
     - alpha_opt ppm/C
     - headroom ppm/C
   * - tt
     - 15, 15, 0
     - 0.41
     - 21.8
     - 0.97
     - 0.15
     - 316
     - 281
   * - ss_cold
     - 0, 7, 0
     - 0.03
     - 133.8
     - 0.43
     - 0.17
     - 297
     - -142
   * - ff_hot
     - 17, 19, 1
     - 0.09
     - 27.2
     - 1.08
     - 0.13
     - 339
     - 238

The ten mismatch samples at tt (seeds 1 to 10) gave alpha_opt of 326, 274, 64, 213, 670, 84,
286, 202, 409 and 420 ppm/C (sigma 178 against the 100 aimed at), and drifts after trim of
5.2 to 81.1 ppm/C, so 10 of 10 lie within 250 ppm/C. Samples 3 and 6 trimmed to cc = 31 and
sample 5 to cc = 0, the ends of the cc string. Sample 5 trimmed to 1.01% from 32.768 kHz, and
the linear stand-in fit missed the transistors by 0.53, 0.76 and 0.37% on samples 3, 5 and 6.
No row judges the samples' trimmed frequency or model error, and both stand on the pending
list.

At ss_cold the trim sits at cp = 0, the bottom of the res_high_po string. There the codes
within half a step of 32.768 kHz span only +439 to +606 ppm/C, alpha_opt (297) lies below
them, and the drift after trim is 133.8 ppm/C, under the 150 ppm/C limit but with little
margin.

The whole oscillator at the nominal code ran at 34.04 kHz and 130.6 nW at tt, 26.87 kHz at
ss_cold and 43.90 kHz at ff_hot. The delay share (end of reset to the trip, against the
period) was 10.7% at tt, with 2.66 us of comparator, 0.12 us of buffers and a 0.39 us reset
pulse (osc bench, signoff sim at e08bf63). rtop's ripple over the ramp was 3.89 to 4.30% of its
mean, against the 1% aimed at.

Results on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One .ci/run on a clean clone at commit d5d3099 simulated every row on Magic's extraction of
the drawn core with the schematic RDAC, and the run at 68c1d0d gave the same spec table to
the last digit (signoff labels these rows "on the schematic", since
the RDAC has no layout). The trim bench's own record of each corner and sample:

.. list-table::
   :header-rows: 1

   * - corner or sample
     - code cp, cc, cr
     - freq error %
     - drift ppm/C
     - supply %/V
     - model error %
     - alpha_opt ppm/C
     - headroom ppm/C
   * - tt
     - 24, 12, 0
     - 0.163
     - 25.4
     - 1.45
     - 0.171
     - 376
     - 202
   * - ss_cold
     - 4, 11, 0
     - 0.026
     - 31.7
     - 1.28
     - 0.164
     - 349
     - 146
   * - ff_hot
     - 24, 15, 1
     - 0.302
     - 24.8
     - 1.24
     - 0.133
     - 405
     - 154

The ten samples at tt gave alpha_opt of 279, 424, 365, 522, 116, 461, 327, 528, 310 and
311 ppm/C (seeds 1 to 10; sigma 125.1 against 100, missed), drifts after trim of 5.6 to
39.6 ppm/C (10 of 10 within 250), supply sensitivities of 1.01 to 1.58 %/V, trimmed
frequency errors of 0.0002 to 0.44%, and model errors of the linear stand-in fit of 0.09 to
0.40% (samples 6 and 8 above 0.3; no row judges the samples there). Samples 4, 5 and 8 keep
75, 43 and 68 ppm/C of headroom; the headroom row is judged at the corners.

The whole oscillator at the nominal code ran at 31.99 kHz and 126.5 nW at tt, 25.50 kHz and
87.5 nW at ss_cold and 41.05 kHz and 244.9 nW at ff_hot. The delay share was 12.8% at tt
(2.98 us of comparator, 0.33 us of buffers, 0.77 us reset pulse), 13.0% at ss_cold and
12.2% at ff_hot; rtop's ripple 4.85, 4.53 and 5.10%; the residue 3.5, 1.4 and 5.8 uV. The
reference loop's phase margin lay between 79.4 and 85.7 degrees.

The CI run at 408b28b, with the supply-return kick drawn, gave the same corner figures to
within a few tenths of a percent (README, Results). Its ten samples at tt gave alpha_opt of
342, 190, 241, 347, 494, 181, 268, 222, 439 and 521 ppm/C (sigma 124.9). These are other draws
than at d5d3099 on the same seeds: the kit draws mismatch per device in the order of the
netlist, and the drawn kick added three devices to the extraction.

Period model and two-point trim
-------------------------------

The trim bench builds the period model at each corner and sample from a block session at 27 C
and 1.8 V (the probe code cp = 13, cc = 13, cr = 0, the code 21, 13, 0 and the probe code with
cr set), corrects it with the periods of the probe code at 0 and 70 C, and lets it choose the
code. At tt on the extracted core the phases of the probe code were 23.65 us of ramp (rsw
falling to vint = rtop), 2.74 us of comparator (to cmpo falling), 0.16 us of buffers (to rsw
rising) and 0.68 us of reset, with Vref at 64.0 mV. The fit gave Cint/k = 5.44 pF, a ramp
start of 227 ns, a range ratio of 1.307, q1 = 27.2 fC (tau1 = 1.83 us), sw = 0.0257 (tau_SW =
0.91 us with its fixed part), and Vref falling 3.1% for a doubling of R. Uncorrected, the model
missed the probe code at 0 and 70 C by -1126 and +2839 ppm: its TC is about 57 ppm/C off,
most of which is Cint/k, which falls by about 59 ppm/C over the range and which the model holds
constant. The correction (scale -399 ppm, TC offset -56.6 ppm/C) then left -403 ppm at the
probe code at 27 C, the curvature that a straight correction cannot follow (signoff sim of the
trim bench, extracted core, commit 92a67fb).

A first trial of these equations on eleven transients at tt (three codes at 27 C, the probe
and cp = 21 at 0 and 70 C, cr set at 0 and 70 C, and the codes 13, 21, 0 and 24, 12, 0) put the
corrected model within 470 ppm of every one of them. With R taken from the rdac alone, two of
the ten samples missed by 0.42 and 0.52% at their trimmed codes (Design failures). With the rdac
behind the unpowered core, the same run at 92a67fb gave a model error of 0.020, 0.031 and
0.023% at tt, ss_cold and ff_hot and 0.003 to 0.143% over the ten samples, a trimmed frequency
within 0.43% and drift of 15.0 to 44.3 ppm/C over the samples. In that run the choice took
cr = 1 at tt (cp = 2, cc = 14), where the codes near 32.768 kHz leave alpha_opt 88.7 ppm/C
from the bottom of their window, against 201.6 at cr = 0 (cp = 24, cc = 12). cr is now chosen
for the larger headroom where both settings reach the frequency within 0.5%.

alpha_opt of the samples is now given at cr = 0 by the model: 338.8, 182.7, 235.8, 342.8,
500.0, 182.2, 270.1, 225.0, 436.6 and 509.6 ppm/C (sigma 124.4) in that run, within 12 ppm/C
of the linear stand-in's figures at 408b28b, which measured three codes at cr = 0. At the
chosen cr of each sample it had given a sigma of 139.4, because the range segment lowers
alpha_opt by about 70 ppm/C and the samples chose either setting.

Three planted circuit faults were tried for the model, and none is caught by model_agreement.
An lvt discharge switch at the shortest channel (W = 2, L = 0.15), meant to leak part of the
charging current with a steep temperature dependence, left the model error at 0.017% at tt,
since the device leaks under 1 pA at 64 mV and 27 C (signoff sim of the trim bench at tt on a
patched copy). The CS stage's load with its gate on voutp, which makes the second stage an
inverter whose threshold does not follow vbn (the published design's Section III-B), doubled
the comparator delay to 5.37 us and moved the uncorrected model by +2358 and -2256 ppm at 0
and 70 C, but the corrected model still met the transistors within 0.058% at the chosen code
(tools/trim.py on a scratch copy of the extracted netlist of the CI run at 11eb204). Tying the
gate of the range segment's switch to vss makes the block session measure a range ratio of
1.000, and the model refuses it, so the trim bench stops and model_agreement has no figure;
signoff counts a fault only where a row goes from pass to fail, so that patch did not serve
(CI run at 11eb204). The model takes every other figure from the corner's own block session
and corrects scale and TC at the probe code, so a change that acts at 27 C on the block codes,
or that moves the period linearly with temperature, moves the model with the transistors; only
what bends the period against R or temperature beyond its equations shows in model_agreement.
The circuit fault stays on the pending list.

Over the whole trim space (`make trim-map`), the reachable compound TC at the nominal
resistance (codes within 1% of cp = 26, cc = 13) runs from +79 to +545 ppm/C at tt, +49 to
+531 at ss_cold and +109 to +544 at ff_hot with the card TC of res_xhigh_po, and from +495 to
+582, +500 to +585 and +493 to +578 ppm/C with the TC that ngspice gives the bare device
(signoff sim of tools/trim_map.toml, commit 92a67fb).

Period jitter
-------------

`make jitter` (tools/jitter.py on benches/noise.sp) estimates the period jitter at the nominal
code from .noise at fixed operating points, since ngspice has no periodic noise analysis. On
the extracted core (signoff sim of tools/jitter.toml, commit 92a67fb):

.. list-table::
   :header-rows: 1

   * - corner
     - period jitter (rms)
     - comparator
     - ramp
     - reset (kT/C)
     - slope at the trip
   * - tt
     - 46.4 ns (1521 ppm)
     - 34.5 ns
     - 30.0 ns
     - 8.1 ns
     - 2.46 mV/us
   * - ss_cold
     - 58.7 ns (1925 ppm)
     - 43.1 ns
     - 38.6 ns
     - 10.1 ns
     - 1.78 mV/us
   * - ff_hot
     - 35.8 ns (1172 ppm)
     - 27.1 ns
     - 22.5 ns
     - 6.3 ns
     - 3.60 mV/us

The terms are added as independent and counted from 1 Hz. The reference's noise dominates
both large terms, and for noise slower than a period it moves the trip level and the ramp
slope together, which largely cancels in the period, so these are upper estimates. The same
bench shows that res_high_po and res_generic_po make 4kTR in ngspice and that res_xhigh_po's
body makes 2.3% of it; the missing noise of the res_xhigh_po string is added by a source
across it (3.2 ns of the total at tt).

Checks outside CI
-----------------

Time step and tolerance of the trim bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`make convergence` (tools/convergence.py) runs the whole oscillator at the trim bench's probe
code cp = cc = 13, from the supply ramp to 1 ms, at the corner's own temperature and supply,
with the trim bench's session. Every case is compared with a 1 ns maximum step at reltol 1e-6.
"Trim windows" is the mean period of the trim bench's two windows after its settling time
(two windows of six periods from 300 us in this run), and "late" the
mean of the last six periods before 1 ms. The creep is the change of the mean period from the
first six of those periods to the next six.

The run below simulated Magic's extraction of the drawn core as it stood at 3c5fb69 (with the
old start-up detector and voutp wiring) and the schematic RDAC, with
`python3 tools/convergence.py --core EXTRACTED --case 10,1e-5 --case 20,1e-5 --case 20,1e-6 --jobs 6`
(the study as committed at 51f4182), six cases at a time beside other work.

.. list-table::
   :header-rows: 1

   * - corner
     - max step (ns)
     - reltol
     - trim windows (us)
     - off (ppm)
     - late (us)
     - off (ppm)
     - creep (ppm)
     - run time (s)
   * - tt
     - 1
     - 1e-06
     - 27.4522
     - +0
     - 27.4522
     - +0
     - +1
     - 1119
   * - tt
     - 10
     - 1e-05
     - 27.4551
     - +103
     - 27.4551
     - +104
     - -1
     - 166
   * - tt
     - 20
     - 1e-06
     - 27.4526
     - +12
     - 27.4526
     - +13
     - +2
     - 149
   * - tt
     - 20
     - 1e-05
     - 27.4550
     - +102
     - 27.4550
     - +102
     - -3
     - 90
   * - ss_cold
     - 1
     - 1e-06
     - 34.6156
     - +0
     - 34.6156
     - +0
     - +2
     - 1130
   * - ss_cold
     - 10
     - 1e-05
     - 34.6178
     - +63
     - 34.6178
     - +64
     - -3
     - 178
   * - ss_cold
     - 20
     - 1e-06
     - 34.6170
     - +41
     - 34.6171
     - +41
     - +2
     - 118
   * - ss_cold
     - 20
     - 1e-05
     - 34.6204
     - +139
     - 34.6205
     - +139
     - +3
     - 87
   * - ff_hot
     - 1
     - 1e-06
     - 21.2912
     - +0
     - 21.2912
     - +0
     - +0
     - 1134
   * - ff_hot
     - 10
     - 1e-05
     - 21.2942
     - +141
     - 21.2942
     - +140
     - -0
     - 161
   * - ff_hot
     - 20
     - 1e-06
     - 21.2908
     - -17
     - 21.2908
     - -18
     - +1
     - 123
   * - ff_hot
     - 20
     - 1e-05
     - 21.2920
     - +39
     - 21.2920
     - +40
     - +0
     - 102

The 20 ns step at reltol 1e-6 lies within 41 ppm of the reference at every corner and runs
faster than the 10 ns step at reltol 1e-5 that the trim bench used before, which read the
period 103 ppm long at tt and 141 ppm at ff_hot on the extracted core. The trim bench now uses
20 ns at reltol 1e-6. Scratch runs at tt from the same extraction showed that reltol, not the
step, sets most of the error (27.4510 us at 1 ns and reltol 1e-4, 27.4526 at 20 ns and 1e-6,
27.4549 at 10 ns and 1e-6), so the error does not fall steadily with the step. The 1 ns
reference was not checked against a finer step.

From the same 1 ns runs, windows that start at 200 us creep by 12 ppm (tt) and 17 ppm
(ss_cold). That extraction still had the old start-up detector. With the ratio detector
(extracted at tt, 20 ns at reltol 1e-6) single periods are 490 ppm short at 220 us, 173 ppm at
247 us and within 15 ppm of the final period from 301 us on, so the trim bench keeps its
windows from 300 us. It fails a transient whose two windows differ by more than 100 ppm.

An earlier study on the schematic (netlists of b248942, 1 ns reference at reltol 1e-4, tt
and ss_cold only) had chosen 10 ns at reltol 1e-5 and a settling time of 300 us.

Cint against the trim window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim bench was run at tt, ss_cold and ff_hot with `signoff sim ... trim --samples 0` on
two Cint arrays, the range segment staying two units of the Cint size. Seven units of
27.2 um moved ss_cold off cp = 0 but left it on the edge of the window. Six units of 28.9 um
(commit d92e330) gave every corner more than 100 ppm/C of headroom.

.. list-table::
   :header-rows: 1

   * - Cint
     - corner
     - code cp, cc, cr
     - alpha_opt ppm/C
     - window ppm/C
     - headroom ppm/C
   * - seven units of 28.4 um (e08bf63)
     - tt / ss_cold / ff_hot
     - 15, 15, 0 / 0, 7, 0 / 17, 19, 1
     - 316 / 297 / 339
     -
     - 281 / -142 / 238
   * - seven units of 27.2 um
     - tt / ss_cold / ff_hot
     - 3, 15, 1 / 2, 13, 0 / 25, 18, 1
     - 335 / 315 / 358
     - 69 to 591 / 223 to 600 / 117 to 485
     - 256 / 92 / 127
   * - six units of 28.9 um
     - tt / ss_cold / ff_hot
     - 25, 15, 0 / 5, 13, 0 / 24, 19, 1
     - 343 / 322 / 366
     - 83 to 591 / 126 to 598 / 117 to 499
     - 249 / 196 / 133

With six units the trimmed drift was 26.1, 28.8 and 28.0 ppm/C and the supply
sensitivity 1.11, 0.52 and 1.18 %/V at tt, ss_cold and ff_hot.

With the mirror resize added (commit bd9142c) the headroom was 218, 190 and 139 ppm/C at tt,
ss_cold and ff_hot, with codes 26, 13, 0 / 5, 12, 0 / 25, 17, 1, drifts of 28.4, 24.9 and
25.2 ppm/C and supply sensitivities of 1.08, 0.48 and 1.18 %/V.

Mismatch of alpha_opt, one group at a time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit draws a device's threshold mismatch with the weight 1/sqrt(l w mult), and mult
enters nothing else in the device's model. So a copy of an osc bench sample deck with
mult = 1e12 on every MOSFET outside one group keeps that group's draw alone, while the order
of the draws, and so every other group's draw, is unchanged. With no device suppressed the
copy reproduces the sample to the last digit. The copies were run with ngspice and signoff's
start-up file at tt, 27 C, on seeds 3 and 5 of the osc bench at commit 2f82a65 (seven Cint
units), whose alpha_opt in the trim bench was 64 and 670 ppm/C, the two ends of the ten
samples. The study decks are not committed.

Over the ten samples alpha_opt followed the comparator delay tau_cmp_ns (correlation 0.90,
about 0.24 ppm/C for each ns), and followed Vref much less (correlation -0.44). The table
gives the change of tau_cmp_ns from the mismatch-free 2660 ns of the same bench at tt for each group's draw alone.

.. list-table::
   :header-rows: 1

   * - group
     - seed 3 (ns)
     - seed 5 (ns)
   * - M3 and M4, the reference mirror
     - -288
     - +1114
   * - reference amplifier (ma1 to ma4)
     - -330
     - +336
   * - M6
     - -386
     - +183
   * - M2
     - +343
     - -116
   * - M5, the charging mirror
     - -207
     - -162
   * - M1
     - +101
     - -81
   * - CS device and its load
     - -67
     - -90
   * - mg, mr, start-up and the rest
     - -20
     - +5
   * - every device
     - -814
     - +1107

The groups add up to within 8% of the whole draw. The pair that moves alpha_opt most is the
reference mirror M3 and M4, one p unit (W = 0.55, L = 20) each at a gm/ID of about 15: its
current ratio sets the ratio of the currents in M1 and M2, so each percent of ratio error is
about 0.3 mV on Vref's 64 mV. The amplifier, the M2 and M6 pair and the charging mirror come
next, with similar weights.

Two resizes were simulated with the osc bench at tt over the ten samples (`signoff sim ...
osc --samples 10`, scratch netlists on commit d92e330, not committed). M3 and M4 as two
parallel strings of two units in series each, and M5 as four such strings, keep every W/L and
quadruple the mirror's area. That cut the spread of tau_cmp_ns from a sigma of 646 ns
(seven Cint units, 2f82a65) to 394 ns. Adding amplifier loads of W = 1.1, L = 10 instead of
W = 0.55, L = 5 gave 397 ns, no further gain, with the reference loop's phase margin at 84.4
degrees.

The first resize is now in the netlists and the drawn core (commit bd9142c). Before it was
committed, the same netlist on commit d92e330 was run through the trim bench at tt with its
ten samples (`signoff sim ... trim --corner tt`). alpha_opt ran from 157 to 468 ppm/C with a
sigma of 94 ppm/C, against 178 before. Every sample's drift after trim lay between 11.1 and
38.9 ppm/C, the headroom of the samples between 99.7 and 242.6 ppm/C, and the linear stand-in
fit missed the transistors by at most 0.289%. At tt itself the headroom was 218 ppm/C.

The same study was run on the extracted core (scratch copy of 2e30ede with the layout key, osc
bench samples 3, 5 and 10 at tt, whose alpha_opt in the trim bench was 610, 740 and 188 ppm/C).
The deck with no device suppressed reproduced each sample. The mismatch-free comparator delay
is 3391 ns; the change for each group's draw alone:

.. list-table::
   :header-rows: 1

   * - group
     - seed 3 (ns)
     - seed 5 (ns)
     - seed 10 (ns)
   * - M3, M4 and M5, the mirror strings
     - -63
     - +695
     - -403
   * - M2
     - +167
     - +270
     - -681
   * - reference amplifier (ma1 to ma4)
     - +380
     - +377
     - -68
   * - M6
     - +151
     - +108
     - -131
   * - the rest of the core
     - +37
     - -26
     - +19
   * - every device
     - +757
     - +1614
     - -1283

Over these three seeds the mirror strings, M2 and the amplifier weigh about the same (root
mean square 470, 430 and 310 ns), and M6 least (130 ns). Bringing the sigma of alpha_opt from
145 to under 100 ppm/C needs the delay's variance about halved, so all three groups would
need more area; that was not attempted here.

Attempts on alpha_opt's spread (extracted core)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three enlargements of the groups above were simulated on the extracted core without being
drawn. Since mult enters only the kit's mismatch weight, mult = k on every extracted unit of
a group gives that group the mismatch of k times its area, while the capacitance of the
larger devices and their layout stay those of the drawn core. The netlists were Magic's
extraction of the core at 34c49a1 with the schematic RDAC, as the osc bench's ten samples at
tt (`signoff sim ... osc --corner tt --samples 10`) wrote them, edited by a scratch script
(not committed). Each variant first ran the osc bench decks of those samples with ngspice,
and the spread of the comparator delay (tau_cmp_ns, which follows alpha_opt with a
correlation of 0.90) is its first figure.

.. list-table::
   :header-rows: 1

   * - attempt
     - groups enlarged (area factor)
     - sigma of tau_cmp_ns over 10 samples (ns)
   * - none (the drawn core)
     -
     - 515
   * - 1
     - M3, M4 and M5 strings (2.25, three strings of three units each)
     - 471
   * - 2
     - as 1, and M2 (4)
     - 415
   * - 3
     - as 2, and the amplifier, ma1 to ma4 (4)
     - 335
   * - (the amplifier's loads ma3 and ma4 alone)
     - ma3, ma4 (4)
     - 442

The third attempt was then run through the trim bench: tools/trim.py with the signoff
environment pointed at each sample's header and emulated netlist, at tt, seeds 1 to 10.
alpha_opt was 338, 419, 342, 479, 233, 424, 360, 468, 354 and 351 ppm/C, a standard
deviation of 72.8 ppm/C against 125.0 for the drawn core on the same seeds (CI run at
d5d3099). The drift after trim lay between 18.1 and 32.1 ppm/C, the headroom between 118 and
254 ppm/C, the trimmed frequency within 0.29% and the linear fit within 0.24% of the
transistors. So the row is within reach with 36 mirror units instead of 16 and M2 and the
amplifier at four times their area, but those devices are not drawn, and the row stands on
the pending list with the drawn core's 125.1 ppm/C. Attempts 1 and 2 were not run through
the trim bench; scaled by their delay spread they would give about 114 and 101 ppm/C.

Crossings of the ranges
~~~~~~~~~~~~~~~~~~~~~~~

Each block's shortest bench was run once with `signoff sim` at the crossings of the
specification's ranges, on the schematic at commit 056f79a, from a configuration that
includes signoff/osc32k.toml and adds six corners (not committed). ss_cold_hv is ss at 0 C
and 1.98 V with resistors and capacitors high, ff_hot_lv ff at 70 C and 1.62 V with both low,
ss_rclow ss at 0 C and 1.62 V with both low, ff_rchigh ff at 70 C and 1.98 V with both high,
and sf and fs are the skewed processes at 1.8 V and 27 C. The osc figures are at the nominal
code, and startup and loop give the worse of 0 and 70 C.

.. list-table::
   :header-rows: 1

   * - crossing
     - freq (kHz)
     - delay share
     - residue (uV)
     - ripple (%)
     - delay over supply (%/V)
     - phase margin (deg)
     - first cycle / re-arm (us)
   * - ss_cold_hv
     - 26.85
     - 0.113
     - 4.5
     - 3.85
     - 0.63
     - 82.8
     - 55.3 / 56.6
   * - ff_hot_lv
     - 44.21
     - 0.097
     - 5.9
     - 4.27
     - 0.82
     - 88.7
     - 61.6 / 198.2
   * - ss_rclow
     - 43.92
     - 0.132
     - 6.2
     - 4.63
     - 0.66
     - 79.1
     - 72.1 / 313.8
   * - ff_rchigh
     - 26.91
     - 0.084
     - 3.5
     - 3.57
     - 0.81
     - 91.2
     - 79.3 / 29.3
   * - sf
     - 34.60
     - 0.095
     - 3.6
     - 4.13
     - 0.92
     - 90.8
     - 59.3 / 146.9
   * - fs
     - 33.59
     - 0.119
     - 2.6
     - 4.05
     - 0.85
     - 76.9
     - 48.8 / 61.9

The residue column is the worst of the three supplies of the cmpbuf bench. The ref bench
gave Vref / (UT ln 8) of 1.18 to 1.21, the rdac bench a largest step of 1.45 to 1.54% and a
TC window from between -36 and +49 up to between +573 and +593 ppm/C, and the rtc bench
5.0 to 5.4 ppm/C against the card, at every crossing.

The startup column was run before the clamp of voutp moved from rst to rsw, except at ss_rclow
and sf, 0 C, where the old clamp let the reset latch rest at mid-rail after the re-arm (no
rearm_us printed); both were run again with the clamp on rsw and are given as such.

ss_rclow first failed: with the first discharge switch (W = 1) the reset pulse of 185 ns
left 347 uV on Cint and the frequency rose to 57 kHz. The switch was doubled and the timer's
switch moved above its current source (see Design failures), and the residue there is now
3.7 uV in the osc bench. The rtop ripple misses 1% at every crossing, as at the corners. The
trim bench was not run at the two passives-against-transistors crossings, and that stands
on the pending list.

Trim at the passives-against-transistors crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim bench was run once at ss_rclow and ff_rchigh from the crossings configuration above,
on the netlists of commit d92e330 (six Cint units, before the mirror resize), with
`signoff sim ... trim --samples 0`.

.. list-table::
   :header-rows: 1

   * - crossing
     - code cp, cc, cr
     - freq error %
     - drift ppm/C
     - supply %/V
     - alpha_opt ppm/C
     - window ppm/C
     - headroom ppm/C
   * - ss_rclow
     - 24, 19, 1
     - 0.12
     - 33.5
     - 0.53
     - 367
     - 119 to 495
     - 128
   * - ff_rchigh
     - 6, 12, 0
     - 0.36
     - 22.8
     - 1.24
     - 324
     - 75 to 583
     - 249

At both crossings the frequency trim leaves the TC window more than 100 ppm/C of headroom.

The extracted core in the trim bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff/osc32k.toml still simulates the schematic. In a scratch copy of commit ee24669 (six
Cint units, the buffer drawn in rows of its own, before the mirror resize), core was listed as
a drawn cell with the layout key, the estimated wire loads were removed, and the benches
included only netlist/osc32k.spice above it. The osc bench then gave 35.96 kHz, 149.8 nW and a
delay share of 14.4% at tt, with 2.80 us of comparator, 0.31 us of buffers and a 0.97 us
reset pulse. The trim bench gave:

.. list-table::
   :header-rows: 1

   * - corner
     - code cp, cc, cr
     - drift ppm/C
     - supply %/V
     - alpha_opt ppm/C
     - headroom ppm/C
   * - tt
     - 0, 15, 1
     - 19.3
     - 4.20
     - 324
     - 264
   * - ss_cold
     - 2, 13, 0
     - 24.8
     - 4.27
     - 314
     - 91
   * - ff_hot
     - 20, 18, 1
     - 16.9
     - 5.06
     - 336
     - 240

Extracted, the supply sensitivity misses 2 %/V at every corner, against 0.5 to 1.2 %/V on the
schematic. The buffer and timer nets still carry 6 to 13 fF each, and the starved stages
charge them at currents set by Iref, so their delays scale with the supply. The buffer must
be drawn more tightly, or its delays made independent of the supply, before the rows
simulate the extracted core.

The extracted core after the buffer change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The edges of the reset loop were then timed one by one at 1.62 and 1.98 V on the extracted core
at tt (a scratch deck built from the cmpbuf bench's run folder, with the same netlist and
options). The latch released rst 206 ns after hold rose at 1.62 V and 464 ns at 1.98 V,
because it waited for the comparator to recover: cmpo (15 fF drawn) was lifted by the
comparator's load at about 2 Iref. The starved stages added 20 to 65 ns each between the two
supplies. The buffer now has a pull-up of about 32 Iref on cmpo, switched by clk, and its
stages after the first carry about 32 Iref (Design failures, "Supply sensitivity of the drawn
core"). The M3, M4 and M5 strings are drawn in two rows, with the voutp drains of the M5 pairs
one above the other, and the middle nodes of the strings keep their shared diffusion only.
signoff run signoff/core.toml then passed (DRC, LVS, fault; extracted core 25.29 to 40.74 kHz
on the nominal code), and layout/core.py --extract gave voutp 13.7 fF (9.1 of it to vss)
against 19.5 before, cmpo 16.5, rsw 11.7 and clk 11.1 fF.

In a scratch copy of the working tree with core listed as a drawn cell (as above), signoff sim
at tt gave, extracted: osc 31.72 kHz, 126.4 nW, delay share 13.6% (3.39 us of comparator,
0.20 us of buffers, 0.78 us reset pulse), rtop ripple 5.25%, residue 3.0 uV; cmpbuf 1.30 %/V
of delay over 1.62 to 1.98 V (0.85 %/V with the strings still in one row); start-up 57.2 us,
reference settling 118.8 us, re-arm 505.6 us; phase margin 86.6 deg.

The trim bench with ten samples at tt ran with three corner trims beside it on eight cores,
and the signoff command stopped every session at its 40 minute time-out, seven samples just
before their last transient (the start point again). The figures below were computed from the
sessions' saved transients with the trim command's own functions (trim.frequency,
measure.box_drift, measure.supply_slope), in a scratch script; sample 6 lacked its 1.98 V
point, so its supply sensitivity is not computed. Samples 8 to 10 finished and wrote their own figures.

.. list-table::
   :header-rows: 1

   * - run
     - code cp, cc, cr
     - drift ppm/C
     - supply %/V
     - alpha_opt ppm/C
     - headroom ppm/C
   * - tt, nominal
     - 24, 10, 0
     - 27.5
     - 1.50
     - 404
     - 189
   * - sample 1
     - 24, 4, 0
     - 37.7
     - 1.59
     - 508
     - 73
   * - sample 2
     - 25, 0, 0
     - 46.0
     - 1.61
     - 573
     - 26
   * - sample 3
     - 4, 4, 1
     - 47.6
     - 1.27
     - 610
     - -14
   * - sample 4
     - 26, 4, 0
     - 39.2
     - 1.51
     - 513
     - 83
   * - sample 5
     - 2, 0, 1
     - 78.8
     - 1.23
     - 740
     - -140
   * - sample 6
     - 4, 4, 1
     - 40.0
     - not computed
     - 566
     - 30
   * - sample 7
     - 24, 7, 0
     - 32.8
     - 1.47
     - 474
     - 106
   * - sample 8
     - 25, 8, 0
     - 29.2
     - 1.38
     - 436
     - 143
   * - sample 9
     - 25, 10, 0
     - 29.5
     - 1.54
     - 408
     - 170
   * - sample 10
     - 23, 25, 0
     - 17.5
     - 1.52
     - 188
     - 119

The trim bench at each corner, run again with the 60 minute time-out (scratch copy of
2e30ede with the layout key; extracted core, schematic RDAC):

.. list-table::
   :header-rows: 1

   * - corner
     - code cp, cc, cr
     - error %
     - drift ppm/C
     - supply %/V
     - model %
     - alpha_opt ppm/C
     - window ppm/C
     - headroom ppm/C
   * - tt
     - 24, 10, 0
     - 0.430
     - 27.5
     - 1.50
     - 0.172
     - 404
     - 65 to 594
     - 189
   * - ss_cold
     - 4, 10, 0
     - 0.078
     - 29.9
     - 1.33
     - 0.165
     - 373
     - 223 to 601
     - 150
   * - ff_hot
     - 24, 14, 1
     - 0.021
     - 30.5
     - 1.25
     - 0.135
     - 437
     - 104 to 575
     - 138

Every corner meets its rows extracted. Every sample's drift after trim is within 250 ppm/C,
and the supply sensitivity is met. The
standard deviation of alpha_opt over the ten samples is 145 ppm/C (138 taken over n instead
of n - 1; 188 to 740), against 100,
and four samples lie outside the 100 ppm/C headroom. The osc bench with the same ten samples
shows why: the comparator delay runs from 2.11 to 5.01 us (3.39 us without mismatch), eight
of ten above the nominal, and the delay share from 9.9 to 17.3%. On the schematic with its
estimated wire loads the same draws gave alpha_opt from 157 to 468 ppm/C. So the extracted
core does not yet go into the rows of signoff/osc32k.toml: alpha_opt_sigma, met on the
schematic, would be missed.

The voutp wiring of the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 3c5fb69 the row between M6 and the M5 rows also held the range switch and the start-up
detector, so it was 19 um tall, and the voutp links from the M6 row to the M5 drains and to
MCS ran past it in 54 um of met3. That row now holds MCS, the clamp and the discharge switch
(two fingers of 1 um) alone. The gate of MCS is contacted beside the device and taken down to
the voutp track below the row, so voutp has no track above it, and the row moves left to sit
under the last voutp tap of M6. The range switch and the detector form a row of their own
below the reference. vint is joined in met2 over the M6 diffusion and leaves the row through
its strip nearest the channel, so no vint track runs beside the voutp track. The voutp links
are in met4 (36 um), and rows are 1 um apart, except two p rows, which keep 2 um between
their wells.

The track lists of the M6, string and reference rows name a vss shield on each side of rtop,
n2 and vg, but only the outermost vss track of each list was drawn. Every shield is now drawn
over the whole row, and the nearest track of a net takes its taps.

Wiring printed by layout/core.py --extract, before and after (cd58bdd):

.. list-table::
   :header-rows: 1

   * - net
     - 3c5fb69 fF
     - cd58bdd fF
   * - voutp (budget 10)
     - 13.74
     - 9.24
   * - voutp to rtop (budget 0.05)
     - 0.019
     - 0.002
   * - vint
     - 91.9
     - 92.7
   * - vint to rtop
     - 0.58
     - 0.015
   * - cmpo
     - 16.5
     - 13.9
   * - rsw
     - 11.7
     - 10.8
   * - clk
     - 11.1
     - 11.0
   * - rtop
     - 9.3
     - 13.3
   * - n2
     - 74.1
     - 83.6
   * - n2 to rtop
     - 3.94
     - 1.87

signoff run signoff/core.toml passed at cd58bdd (DRC in KLayout and Magic, LVS, the planted
M6 fault caught by LVS). Its osc bench on the extracted core, nominal code:

.. list-table::
   :header-rows: 1

   * - corner
     - 3c5fb69 kHz
     - cd58bdd kHz
     - comparator delay, us
     - rtop ripple, %
   * - tt
     - 31.72
     - 32.01
     - 3.23 to 2.99
     - 5.25 to 5.14
   * - ss_cold
     - 25.29
     - 25.51
     - 4.27 to 3.95
     - 4.87 to 4.75
   * - ff_hot
     - 40.74
     - 41.08
     - 2.25 to 2.08
     - 5.55 to 5.40

The core is 249.8 by 320.9 um (80,169 um2, against 81,583). signoff/osc32k.toml, whose rows
simulate this extraction, was not run on the new layout.

The start-up stack and the ratio detector of 3702659 are drawn in three rows at the foot of
the row stack, next to cs. The first holds msc and msi1 to msi4, the second the p devices of
the detector, and the third its n devices with mds and the range switch. msc moved there from
the PD-AMP row, so s no longer runs the height of the channel (47.9 fF against 57.5). The
detector's nets (ba, bb, sense, fire) are joined in met3 within their rows and have no column,
and no new net couples more than 0.12 fF to voutp, vint, rtop or n2 (s to vint). The rows
lengthen the vint column, so vint rose from 92.7 to 96.0 fF, while voutp stayed at 9.24 fF.
signoff run signoff/core.toml passed at 22ed08a (115 devices matched, fault caught) with
32.00, 25.53 and 41.06 kHz at tt, ss_cold and ff_hot. The core is now 249.8 by 328.0 um
(81,940 um2). signoff sim signoff/osc32k.toml startup at tt, ss_cold and ff_hot met its three
rows on this extraction. The first full cycle came at most 134 us after the supply and the
reference settled within 203 us, but the re-arm took 2322 us at ss_cold, 0 C, against 3000.

Supply dips
~~~~~~~~~~~

The start-up circuit was checked on the schematic of the core (`signoff sim ...
--schematic`), since the drawn core does not hold its devices yet. The detector bench gave
the trip and current below at f655f34 (the same figures to three digits at 3702659).

.. list-table::
   :header-rows: 1

   * - corner
     - trip at 1.62 V
     - trip at 1.98 V
     - detector current at 1.62 / 1.98 V
   * - tt
     - 3.9%
     - 6.2%
     - 0.75 / 1.25 nA (0.88 nA at 1.8 V)
   * - ss_cold
     - 3.6%
     - 4.2%
     - 0.59 / 0.72 nA
   * - ff_hot
     - 5.3%
     - 15.7%
     - 3.1 / 6.3 nA

The absolute bias sank 15 pA at ss_cold and 2.3 nA at ff_hot, 1.98 V. The vbp pull-down
carried 0.03 pA at tt and 0.6 pA at ff_hot while the reference ran.

The brownout bench gave these restart times (us from the supply's return to 1.62 V, or from
the release of the mid-rail nodes). rtop was within 0.004% of its value before the dip in
every case.

.. list-table::
   :header-rows: 1

   * - case
     - tt
     - ss_cold
     - ff_hot
   * - 200 us dip to 0.6 V
     - 124
     - 135
     - 98
   * - 200 us dip to 0.3 V
     - 136
     - 157
     - 99
   * - 200 us dip to 0 V
     - 148
     - 176
     - 107
   * - dip to 0 V, s held at 0.5 V
     - 148
     - 176
     - 107
   * - dip to 0 V, s held at 1.0 V
     - 148
     - 175
     - 106
   * - 500 us fall and rise to 0 V
     - 82
     - 111
     - 34
   * - rst, hold, clk and rsw at mid-rail
     - 122
     - 193
     - 106

The table is from 3702659's netlists, whose injector stack had its switch next to vdd. With
the switch moved next to vbn (f655f34), the dip to 0 V and the mid-rail start at ss_cold
gave 175 and 193 us. Each corner's session took 24 to 27 min with the three corners running
at once. The
reduced grid (`make brownout-grid BROWNOUT_GRID=quick GRID_FLAGS=--schematic`, run at
ss_cold only) restarted after dips to 0 V held 1 us, 10 us, 100 us and 1 ms in 170 to
179 us, and after falls and rises of 100 us and 1 ms in 174 and 42 us. It took 12 min.
The full grid was not run on the schematic; on the extracted core it was run in part (below).

On the extracted core
^^^^^^^^^^^^^^^^^^^^^

Since the start-up devices are drawn, the brownout and startup benches simulate Magic's
extraction of the core with the schematic RDAC. The clean-clone CI run at 408b28b, with the
supply-return kick, restarted the eight cases of the brownout bench within 133, 164 and 95 us
at tt, ss_cold and ff_hot (the 1 us dip to 0.6 V in 96, 84 and 73 us), with rtop within
0.0025% of its value before the dip. The run at d5d3099, before the kick and without the
eighth case, gave these restart times (us, as above), with rtop within 0.0014% of its value
before the dip in every case:

.. list-table::
   :header-rows: 1

   * - case
     - tt
     - ss_cold
     - ff_hot
   * - 200 us dip to 0.6 V
     - 106.4
     - 145.4
     - 53.9
   * - 200 us dip to 0.3 V
     - 121.0
     - 172.8
     - 63.2
   * - 200 us dip to 0 V
     - 132.4
     - 190.8
     - 71.6
   * - dip to 0 V, s held at 0.5 V
     - 132.4
     - 190.8
     - 71.5
   * - dip to 0 V, s held at 1.0 V
     - 131.8
     - 190.1
     - 71.0
   * - 500 us fall and rise to 0 V
     - 90.2
     - 99.2
     - 62.1
   * - rst, hold, clk and rsw at mid-rail
     - 127.6
     - 162.4
     - 62.7

The startup bench in the same run (extracted core, 250 ns step), at 0 and 70 C:

.. list-table::
   :header-rows: 1

   * - corner
     - first full cycle (us)
     - reference within 5% (us)
     - re-arm (us)
   * - tt
     - 79.6 and 79.3
     - 147.7 and 147.4
     - 1168.0 and 153.6
   * - ss_cold
     - 134.7 and 130.0
     - 195.6 and 187.4
     - 2327.7 and 335.2
   * - ff_hot
     - 53.4 and 53.8
     - 121.4 and 121.4
     - 388.3 and 82.9

The re-arm at 0 C is the slowest case: with vbn pulled to vss both copies of the ratio
detector are off, and only the absolute bias, a few picoamperes at ss, 0 C, takes the sense
node to the trip. It meets the 3 ms row with 0.67 ms to spare at ss_cold. The detector bench
still runs on the schematic of ref, since it reads device currents by name, which the
extraction renumbers; its figures in that run equal the table above.

The supply-dip grid (`make brownout-grid`, tools/brownout_grid.py) runs the brownout bench's
measurement on dips from 1 ms of running, to 0, 0.3, 0.6, 0.8, 1.0, 1.2 and 1.4 V held 1 us,
10 us, 100 us or 1 ms, and on falls and rises of 100 us and 1 ms to 0 V, held 100 us. Each
figure below is the time from the return to 1.62 V to the clk edge after which every period
stays within 1% of the period before the dip, in us; "none" means no such edge within 3.1 ms.

Without the supply-return kick
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The grid was first run on the extracted core in part, three points at a time at each corner:
at 68c1d0d (shallowest dips first) the 1.4 V column and part of the 1.2 V column, at fdb1307
(deepest first) the 0 V column, the falls and rises, the 0.3 and 0.6 V columns and one point at
0.8 V. Worst restart over the holds run:

.. list-table::
   :header-rows: 1

   * - dip
     - tt
     - ss_cold
     - ff_hot
   * - to 0 V
     - 130
     - 204
     - 67
   * - fall and rise to 0 V
     - 111
     - 152
     - 67
   * - to 0.3 V
     - 118
     - 188
     - 57
   * - to 0.6 V
     - 2280 (held 1 us)
     - none after the 1 us hold; 189 for the others
     - 62 (the 10 and 100 us holds, rerun after a fix of the bench: 43 and 53)
   * - to 0.8 V (1 ms hold only)
     - 202
     - not run
     - 109
   * - to 1.2 V (1 and 10 us holds)
     - 150
     - 120
     - 156
   * - to 1.4 V
     - 119
     - 76
     - 131

At ff_hot the dips to 0.6 V held 10 and 100 us first printed no restart because a measure of
the bench failed (Design failures, brownout bench); rerun alone after the fix they restarted in
42.8 and 53.5 us. At ss_cold the dip to 0.6 V held 1 us left the reference starved (Design
failures, mirrors starved after a supply return). The same netlist (34c49a1's extraction, grid
tool run with the signoff environment pointed at it, not through `make`) gave at ss_cold no
clock after the dips to 0.8 V held 10 and 100 us, 434 us after the 1 us hold, and 165 and 294
us after the dips to 1.0 V held 10 and 100 us.

With vbp's capacitor on vss (68438d8, since reverted), `make brownout-grid` was run at ss_cold
on every point but the 1.4 V column and the 1 ms holds at 0.8 and 1.2 V, and at tt and ff_hot
on the 0, 0.3 and 0.6 V columns, the falls and rises and the 1 us dips to 0.8 and 1.0 V. At
ss_cold the 100 us holds at 0.3, 0.6, 0.8, 1.0 and 1.2 V gave no clock, the 1 ms hold at 1.0 V
took 1087 us, the falls and rises 870 and 920 us, and the other points at most 201 us. At tt
every point run restarted within 322 us and at ff_hot within 229 us.

With the supply-return kick
^^^^^^^^^^^^^^^^^^^^^^^^^^

The kick (ck, mkd and mkl in the reference) was first typed into 34c49a1's extraction with
ck of 8 by 8 um, mkl an M1 copy of about Iref/40, 5 fF of wiring on kick and the fire
inverter's pull-down 2 um long, and the grid tool was run on that netlist at ss_cold on every
point (worst over the holds, us):

.. list-table::
   :header-rows: 1

   * - dip
     - 1 us
     - 10 us
     - 100 us
     - 1 ms
   * - to 0 V
     - 169
     - 187
     - 185
     - 185
   * - to 0.3 V
     - 141
     - 159
     - 166
     - 166
   * - to 0.6 V
     - 116
     - 131
     - 138
     - 141
   * - to 0.8 V
     - 65
     - 114
     - 118
     - 65
   * - to 1.0 V
     - 84
     - 75
     - 69
     - 71
   * - to 1.2 V
     - 5
     - 121
     - 153
     - 161
   * - to 1.4 V
     - 6
     - 77
     - 66
     - 68

The falls and rises of 100 us and 1 ms restarted in 113 and 12 us. Drawn (2b6212b, ck of 12
by 12 um against 16 fF of extracted wiring on kick), `make brownout-grid` restarted the dip to
0.6 V held 1 us and the dips to 0.8 V held 10 and 100 us at ss_cold in 114, 112 and 117 us,
and at tt and ff_hot the dips to 0 V held 1 us and 1 ms, to 0.3 V held 100 us, to 0.6 V held
1 and 100 us, to 0.8 V held 10 us and both falls and rises within 130 and 103 us. In that
design's CI run the trim bench at ss_cold stopped: at 17.5 C and 1.62 V the period moved by
101 ppm between windows, because mkl, at Iref/40, held cs empty for over a millisecond after
the bench's supply ramp. mkl is now an M1 unit (408b28b). On that core `make brownout-grid`
at ss_cold restarted the dips to 0 V held 1 us and 1 ms in 170 and 185 us, to 0.3 V held
100 us in 167 us, to 0.6 V held 1 us in 116 us, to 0.8 V held 10 and 100 us in 114 and
119 us, to 1.0 V held 100 us in 69 us, and the 1 ms fall and rise in 13 us. The other points
of the grid were not run on that core, and tt and ff_hot were not run on it outside the
brownout bench of CI.

The two planted start-up faults now change the schematic and the drawn core alike, and both
were caught in that run: startup_on_vbp by the reference loop's phase margin (no margin
printed) and startup_no_emptying by the re-arm row (no re-arm printed). Run once outside CI
against the brownout bench at ss_cold on the extracted core, startup_no_emptying gave no
steady clk within 3.1 ms in each of the first five cases, with rtop 83 to 100% from its value
before the dip; that run was stopped before the last two cases.

Grid on the final core
^^^^^^^^^^^^^^^^^^^^^^

The core as drawn at 408b28b (unchanged since) ran the whole grid at every corner: eight points
at ss_cold earlier (above) and the other 22 now, and all 30 at tt and ff_hot, with
`BROWNOUT_GRID=... signoff sim tools/brownout_grid.toml brownout_grid --corner CORNER` in a
clone of 5c62058. Every point restarted; the worst was 187 us at ss_cold, 131 us at tt and
91 us at ff_hot. Restart time in us from the return to 1.62 V, for holds of 1 us, 10 us,
100 us and 1 ms:

.. list-table::
   :header-rows: 1

   * - dip
     - ss_cold
     - tt
     - ff_hot
   * - to 0 V
     - 170, 187, 186, 185
     - 121, 129, 130, 131
     - 80, 85, 87, 90
   * - to 0.3 V
     - 142, 159, 167, 166
     - 106, 115, 119, 119
     - 70, 76, 79, 80
   * - to 0.6 V
     - 116, 131, 139, 141
     - 93, 100, 104, 104
     - 87, 66, 78, 79
   * - to 0.8 V
     - 66, 114, 119, 65
     - 56, 64, 90, 98
     - 83, 60, 49, 70
   * - to 1 V
     - 43, 75, 69, 71
     - 83, 80, 75, 83
     - 82, 66, 84, 84
   * - to 1.2 V
     - 5, 121, 153, 161
     - 84, 79, 52, 85
     - 82, 66, 82, 66
   * - to 1.4 V
     - 6, 77, 66, 69
     - 22, 81, 118, 119
     - 82, 67, 81, 67

The falls and rises of 100 us and 1 ms restarted in 113 and 13 us at ss_cold, 112 and 14 us at
tt, and 91 and 10 us at ff_hot. rtop settled within 0.001% of its value before the dip in
every case.

CI time
-------

Times measured on this machine (8 cores):

.. list-table::
   :header-rows: 1

   * - what
     - time
   * - one osc transient at tt (600 us, signoff sim)
     - 18 s
   * - one trim run at tt (19 transients, one session, other work running)
     - 1069 s
   * - spec checks of `signoff run signoff/osc32k.toml` in .ci/run at e08bf63
     - 2652 s
   * - .ci/run on a clean clone with an empty HOME at e08bf63, setup and both sign-off runs
       (it stopped there, because the pending list did not yet hold two missed rows)
     - 45 min
   * - .ci/run on a clean clone with an empty HOME at d5d3099, every row on the extracted core
       (it failed in the project's tests: one trim-session test still assumed the trim bench
       placed the rdac alone)
     - 50 min 41 s (305 CPU-min)
   * - of which the spec checks of `signoff run signoff/osc32k.toml`
     - 2445 s
   * - of which the faults (two start-up faults, each rerunning its row at every corner)
     - 220 s
   * - of which the project's tests (test_trim_sessions.py about 4 min)
     - 290 s
   * - .ci/run on a clean clone with an empty HOME at 68c1d0d (exit 0; SIGNOFF PASS for
       core, SIGNOFF OPEN for osc32k with every failure on the pending list, 167 tests passed)
     - 53 min 1 s (327 CPU-min)
   * - of which the spec checks of `signoff run signoff/osc32k.toml`
     - 2554 s
   * - of which the faults
     - 258 s
   * - of which the project's tests
     - 287 s
   * - .ci/run on a clean clone with an empty HOME at 226c815 (SIGNOFF FAIL for osc32k: the
       trim bench at ss_cold stopped on its settling test, Design failures, start-up
       capacitor held empty after power-up)
     - 49 min 3 s
   * - .ci/run on a clean clone with an empty HOME at 408b28b (exit 0; SIGNOFF PASS for
       core, SIGNOFF OPEN for osc32k, 204 tests passed)
     - 51 min 26 s
   * - of which the spec checks of `signoff run signoff/osc32k.toml`
     - 2536 s
   * - of which the faults
     - 203 s
   * - of which the project's tests
     - 271 s
   * - .ci/run on a clean clone with an empty HOME at 11eb204, the first with the period model
       (SIGNOFF FAIL for osc32k: the startup bench's wrdata named a variable that ngspice did
       not know, out_of_reach was given as text instead of files, and signoff does not count
       a fault that leaves its row without a figure; the supply-dip grid ran beside it)
     - 59 min 12 s
   * - .ci/run on a clean clone with an empty HOME at 479af65 (exit 0; SIGNOFF PASS for
       core, SIGNOFF OPEN for osc32k with only the two rows out of reach, faults 3 of 3,
       290 tests passed); `make osc` there exited 0 (33.37 kHz, 111.9 nW, schematic, tt)
     - 55 min 48 s
   * - of which the spec checks of `signoff run signoff/osc32k.toml` (thirteen trim runs of
       13 transients each, about 1100 s a run with eight at once)
     - 2523 s
   * - of which the faults
     - 284 s
   * - of which the project's tests
     - 447 s

The thirteen trim runs (three corners and ten samples) dominate the run. At d5d3099 they ran
in two waves on the eight cores (20 ns step, reltol 1e-6, two windows of four periods from
300 us), about 25 minutes a session with eight at once; the three brownout sessions, about
16 minutes each, started in the second wave and ended the spec check. Each trim bench has 60
minutes and each brownout bench 120.
