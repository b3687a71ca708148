Verification
============

Every figure on this page comes from ngspice on the schematic (no layout has been drawn),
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
     - whole oscillator at the nominal code after a 10 us supply ramp, six periods after the
       first three
     - freq_khz, power_nw, tau_buf_ns (cmpo falling to clk falling), tau_rst_ns (rst pulse)
   * - trim
     - tools/trim.py: one ngspice session a corner or sample, probe codes at 0 and 70 C, a
       linear fit of the period that chooses cp, cc and cr, then checks on the transistors
     - freq_error_pct, drift_ppm_per_c, drift_within_250, supply_pct_per_v, model_error_pct,
       alpha_opt, tc_window_lo, tc_window_hi
   * - startup
     - supply ramps of 10 us and 1 ms through 100 ohm
     - first_cycle_us, ref_settle_us, the worse ramp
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

Results
-------

One `signoff run signoff/osc32k.toml` at commit b944fce gave the figures below (schematic).

.. list-table::
   :header-rows: 1

   * - corner or sample
     - code cp, cc, cr
     - freq error %
     - drift ppm/C
     - supply %/V
     - model error %
     - alpha_opt ppm/C
   * - tt
     - 20, 1, 0
     - 0.427
     - 41.9
     - 2.30
     - 0.194
     - 480
   * - ss_cold
     - 4, 2, 0
     - 0.057
     - 24.2
     - 2.46
     - 0.355
     - 459
   * - ff_hot
     - 31, 2, 1
     - 0.079
     - 44.2
     - 1.46
     - 0.042
     - 550

The ten mismatch samples at tt gave drifts of 11.7 to 60.5 ppm/C for eight of them, 195.9 for
sample 9 and 354.3 for sample 5, so 9 of 10 lie within 250 ppm/C. Their alpha_opt spread from
279 to 989 ppm/C. Sample 5 needs more than the reachable +493 ppm/C, and sample 9 nearly so.
The spread of alpha_opt is larger than the plan's 100 ppm/C sigma, and the charging mirror in
moderate inversion (gm/ID about 15) is the first suspect, which has not been checked yet.

The whole oscillator at the nominal code ran at 33.16 kHz and 127.5 nW at tt, 27.04 kHz at
ss_cold and 42.08 kHz at ff_hot. The buffer delay (cmpo falling to clk falling) was 150 ns
and the rst pulse 359 ns at tt. Start-up, reference start-up and loop margin are in the
README table.

Supply sensitivity misses 2%/V at tt and ss_cold. The period rises with the supply because
the reset pulse, the clamp release and the buffer delays scale as C VDD / I. A run at the
nominal code at tt split the change from 1.62 to 1.98 V (30.17 to 30.29 us) into 0.11 us of
reset pulse, 0.06 us of buffers and 0.01 us of comparator, with the charging slope unchanged.
Model agreement misses 0.3% at ss_cold because the linear fit interpolates the period at
27 C between 0 and 70 C, and f(T) has its peak near 30 C.

Checks outside CI
-----------------

The trim bench uses a 10 ns maximum step. At ff_hot, 0 C and 1.98 V a 20 ns step scattered
the period by 0.4%. In one run at tt, a 20 ns step read 1070 ppm and a 5 ns step 580 ppm
below the frequency of a 1 ns step, so trimmed frequencies here are about 0.1% high. The
10 ppm agreement aimed at has not been reached.

The crossings of the specification's ranges (slow and cold, fast and hot at low supply,
passives against transistors) have not been run on the current netlists. An earlier RDAC,
since replaced, was run there. The crossings stand on the pending list.


CI time
-------

Times measured on this machine (8 cores) with other work running:

.. list-table::
   :header-rows: 1

   * - what
     - time
   * - one osc transient at ss_cold (600 us, signoff sim)
     - 25 s
   * - one trim run at tt (19 transients, one session)
     - 635 s
   * - `signoff run signoff/osc32k.toml`, whole, with the fault rerun
     - 20 min 39 s
   * - project tests (pytest)
     - 2 min 44 s
   * - whole .ci/run on a clean clone with an empty HOME (commit 70dca36)
     - 21 min 15 s

The thirteen trim runs (three corners and ten samples) take about 140 CPU-minutes and
dominate the run. Each trim bench has 40 minutes.

