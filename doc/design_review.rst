Design review
=============

The plan was reviewed before any circuit work, and again later, by reading it against the
specification. Each finding below was worked through a concrete case. The table gives the
failing case, its severity, the fix taken in this design and the bench or run that covers it.
Where the covering part is not built yet, the row says so and the part is on the pending list
(signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - tt, 27 C: the bulk NMOS pair cancels the slope factor, so Vref is UT ln(beta) and not
       n UT ln(beta). With beta = 4 the oscillator would run near 43 kHz.
     - medium
     - beta = 8 (Vref about 54 mV), R about 5.4 Mohm, Cint about 10 pF.
     - ref bench (vref_mv, vref_ratio) at 0, 27 and 70 C.
   * - DR2
     - tt, trimmed 0 to 70 C: the CS stage, buffers and reset also scale as R / T, so the
       delay share and the optimum resistor TC are larger than the comparator alone gives.
     - high
     - Budget the whole delay share d at about 7% and measure alpha_opt at every corner.
       With the card TC of res_xhigh_po (see R1) the reachable window is about 0 to
       +514 ppm/C, so res_generic_po is not needed.
     - trim bench prints alpha_opt and the reachable window at every corner.
   * - DR3
     - code (0,0) and the ss_cold and ff_hot trims: a 0.7 to 1.4 span over 62 LSBs gives a
       1.61% first step, and near the span ends the TC window collapses.
     - high
     - Superseded by R1: the res_high_po string sets frequency with a 1.5% LSB, the
       res_xhigh_po string sets the TC, and a switched Cint segment (pin cr) extends the
       frequency range.
     - rdac bench (step_pct, span) at every corner. The make target that sweeps the
       reachable (R, TC) set is not built yet.
   * - DR4
     - ss_cold and tt, 1.62 to 1.98 V: starved delays go as C VDD / I, and cmpo returns high
       only through the 20 nA CS load.
     - medium
     - Reset assist: rst clamps voutp, and the last stage (clk) lifts cmpo, so the reset
       pulse is never cut short. Starved stages carry 2 to 8 Iref.
     - osc bench (tau_buf_ns, tau_rst_ns) and supply_pct_per_v of the trim bench. The
       separate comparator and buffer bench over supply is not built yet.
   * - DR5
     - tt, 27 C: a capacitor on vbp crosses near 350 kHz with negative margin, and one sized
       for 55 degrees slews for milliseconds at start-up.
     - high
     - Miller capacitor from the PD-AMP output to the M2/M4 drain. The loop bench prints its
       margin only when Iref is within 0.5 to 2 times nominal.
     - loop bench at 0 and 70 C at every corner, code extremes; startup bench with the 1 ms
       ramp.
   * - DR6
     - tt, 10 seeds: an M4/M5 offset in weak inversion moves the charging current and the
       trip point together, about 520 ppm/C sigma of alpha_opt.
     - medium
     - M2 and M6 units of 4 um2, M4 and M5 long channels (W 0.55, L 20). They sit in moderate
       inversion (gm/ID about 15), not strong inversion, which is the most that fits the
       1.62 V headroom with these units.
     - drift_mismatch row of the trim bench (10 seeds).
   * - DR7
     - 10-seed trim: the kit draws mismatch per instance in the order of expansion, so decks
       with other netlists give other draws.
     - medium
     - One ngspice session on one netlist for each corner or sample, changed by alterparam,
       option temp and reset. A short block session, with core and rdac placed by the trim
       command, must reproduce the start point of the main session, or the command fails.
     - tests/test_trim_sessions.py: one seed in two orders, two seeds, and a copy of osc32k
       with core and rdac swapped, which makes the trim command fail.
   * - DR8
     - a whole run with faults on 8 cores: fixed fine steps and one session a transient
       reach the 120-minute limit.
     - medium
     - One session a sample, interpolated crossings over six periods after 200 us, maximum
       step 10 ns (20 ns scattered the period by 0.4% at ff_hot). The single comparison
       against a 1 ns step did not reach 10 ppm (see Verification, section CI time), so it
       stays on the pending list.
     - Times recorded in Verification, section CI time.
   * - DR9
     - trim_search moving both codes together changes the TC.
     - medium
     - The search moves along the code direction set by the two-point trim.
     - Not built yet (trim_search is on the pending list).
   * - R1
     - Model card TC of res_xhigh_po (-2470 ppm/C), which ngspice drops: the plan's 53:47
       strings reach about -450 ppm/C at their most PTAT code, so drift after trim would be
       about 720 ppm/C in silicon while every simulated row passes.
     - high
     - The wrapper res_xhigh_tc restores the card's tc1 and tc2 on the kit's own body drop,
       and every bench uses it. The strings were resized for it (about 8% of R in
       res_xhigh_po at zero TC), and a switched Cint segment recovers the frequency range.
     - rtc bench (card_tc_error_ppm, rel_error_25_ppm) at every corner; rdac and trim
       benches use the wrapper.

Changes made after the review
-----------------------------

The circuit work moved the design away from the reviewed plan in the points below. They were
made to fix failures seen in simulation (see Design failures) and have not yet been through a
review of their own.

- The reference loop has its dominant pole on vbp (2 pF to vdd) instead of a Miller
  capacitor, and MR, a channel from n2 to vbn with no DC current, limits the M4 stage gain.
- Iref is about 15 nA at the nominal code (RDAC nominal 4.3 Mohm) instead of 10 nA, to bring
  the delay share down. The reference draws about 36 nA against its 30 nA budget, and the
  whole oscillator about 71 nA against 83 nA.
- The RDAC is sized to the card TC (R1), and the Cint range pin cr was added.
- rst discharges Cint, and voutp is clamped only while both rst and rstd (clk inverted) are
  high. The plan's reset assist pull-up on cmpo was dropped.
- Decoupling capacitors hold vbn (2 pF to vss) and vbp (1 pF to vdd) at the comparator.
