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

RUN_RESULTS

CI time
-------

CI_TIME
