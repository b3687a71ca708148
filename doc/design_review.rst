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
     - rdac bench (step_pct, span) at every corner; `make trim-map` writes the reachable
       (R, TC) set at each corner for the card and the bare TC of res_xhigh_po
       (Verification, period model and two-point trim).
   * - DR4
     - ss_cold and tt, 1.62 to 1.98 V: starved delays go as C VDD / I, and cmpo returns high
       only through the 20 nA CS load.
     - medium
     - Reset assist: rst clamps voutp, and the last stage (clk) lifts cmpo, so the reset
       pulse is never cut short. Starved stages carry 2 to 8 Iref.
     - osc bench (tau_buf_ns, tau_rst_ns) and supply_pct_per_v of the trim bench. The
       comparator and buffer bench over supply (cmpbuf) exists but no row uses it, so CI does
       not run it.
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
     - trim_search steps cp by one and cc by round(s dir), where dir is the cc steps per cp
       step that hold the compound TC near the code the two-point trim chose (rtl/README.md).
     - tb/trim_bench.py (the logic bench in CI): every search that ends off a clamp must end
       within 1.5 cc steps of the trim code's compound TC; the planted fault
       trim_search_cc_rounds_down is caught by it.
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
   * - L1
     - tt, ss_cold, ff_hot: the comparator took 4.15 us of 30.19 us (delay share 15.4%), so
       alpha_opt sat at 480 to 550 ppm/C against a window top of +493.
     - high
     - The CS stage is one lvt device of 0.2 um2 instead of two 4 um2 units, which halves
       the comparator delay. A cascode on the M6 drains was tried and removed (see Design
       failures). The delay share is 10.7% at tt against the 9% aimed at. In the sign-off run
       at e08bf63 the headroom was 281 ppm/C at tt and 238 at ff_hot, but -142 at ss_cold,
       where the trim sat at cp = 0 and the window narrowed to +439 to +606. Cint is now six
       units of 28.9 um instead of seven of 28.4, which moves ss_cold to cp = 5, and the trim
       bench gave 249, 196 and 133 ppm/C at tt, ss_cold and ff_hot (signoff sim, d92e330).
     - osc bench (ramp_share, delay_share, tau_cmp_ns); trim bench tc_headroom_ppm, the
       project row tc_headroom at every corner.
   * - L2
     - tt, 10 seeds: alpha_opt spread from 279 to 989 ppm/C.
     - high
     - One group's mismatch at a time (Verification, "Mismatch of alpha_opt, one group at a
       time") shows the reference mirror M3 and M4 as the pair that moves alpha_opt most,
       then the reference amplifier, M2 with M6, and the charging mirror M5. M3, M4 and M5
       are now strings of two units in series, four times the area at the same W/L. The
       trim bench at tt on that netlist gave alpha_opt of 157 to 468 ppm/C over the ten
       samples, sigma 94 ppm/C, against 64 to 670 and 178 at e08bf63, and every sample's
       drift after trim between 11.1 and 38.9 ppm/C. On the extracted core (scratch copy
       of 2e30ede) the ten samples gave 188 to 740 ppm/C, sigma 145 (missed): the mirror
       strings, M2 and the amplifier move the comparator delay about equally (Verification,
       the study on the extracted core). The rows now simulate the extracted core, and at
       1913ccb the ten samples gave 116 to 528 ppm/C, sigma 125.1 (missed, on the pending
       list), every sample's drift after trim within 40 ppm/C.
     - Project row alpha_opt_sigma (sigma over the 10 samples, at most 100 ppm/C) and
       drift_mismatch.
   * - L3, P2
     - ss_cold and tt after trim: 2.46 and 2.30 %/V; a reset pulse that ignores VDD can
       leave charge on Cint at ss, 1.62 V.
     - high
     - The reset pulse is held by a latch until a timer ends: 3 Iref charges a small MIM
       capacitor from the rising edge of rst to the threshold of a unit at Iref, so the pulse
       scales with Iref and not with VDD (0.41 us at tt). The discharge switch (W = 2,
       L = 0.2) has a driver stage of its own, and voutp is clamped for the whole pulse.
       After trim, the sign-off run at e08bf63 gave 0.97 %/V at tt, 0.43 at ss_cold and 1.08
       at ff_hot. On the extracted core the drawn cmpo and buffer nets put the loop's delays
       back in proportion to VDD (4.2 to 5.1 %/V); a pull-up of about 32 Iref on cmpo,
       switched by clk, and starved stages at about 32 Iref bring the extracted core to 1.25
       to 1.50 %/V after trim (trim bench on a scratch copy of 2e30ede with the layout key)
       and the schematic to 0.30 to 0.65 %/V (trim bench at 2e30ede).
     - cmpbuf bench over 1.62, 1.8 and 1.98 V at every corner (delay_supply_pct_per_v);
       osc bench vint_residue_uv, the project row reset_residue (at most 50 uV) at every
       corner; supply_sensitivity of the trim bench.
   * - L4, P5
     - tt, every period: rtop swung 3.8 mV (6% of Vref) after each reset.
     - medium
     - Not met. The path was found by replacing gate lines with ideal sources in scratch
       runs: the inversion charge of M6 (about 10 fC) moves onto vbn when vint is reset, and
       rtop follows vbn. M6's gate stays on vbn. The cascode, a larger vbn capacitor and
       shorter M1, M2 and M6 units were simulated and none reached 1% (see Design failures).
     - osc bench rtop_ripple_pct, the project row rtop_ripple (at most 1%), on the pending
       list.
   * - L5
     - tt, 1.2 ms: a 10 ns step read 560 ppm long against 2 ns, and the settling test passed
       0.5% of spread.
     - medium
     - A convergence study against a 1 ns step (tools/convergence.py, make convergence)
       first chose a 10 ns step with reltol 1e-5 on the schematic (within 66 ppm at tt and
       ss_cold). On the extracted core that setting read 103 ppm long at tt and 141 ppm at
       ff_hot, so the trim bench now runs at 20 ns with reltol 1e-6, within 41 ppm of a 1 ns
       step at reltol 1e-6 at every corner, with windows from 300 us. It fails when two
       successive windows of four periods differ by more than 100 ppm.
     - Study recorded in Verification, section Convergence; tests of the settling check in
       tests/test_trim_sessions.py.
   * - L6, P3
     - any disturbance that drops the reference to zero current after power-up; a detector
       with no static current relies on leakage.
     - medium
     - A detector senses the reference current all the time: a weak-inversion PMOS copy
       pulls a sense node up (0.53 nA at tt with its bias), two M1 units on vbn pull it
       down with 10.7 to 1600 times margin over the corners, and while the reference is dead
       it empties the start-up capacitor so the injector fires again.
     - startup bench re-arm case (vbn pulled to vss for 1 us while running), the project row
       reference_rearm (at most 3 ms) at every corner, 0 and 70 C.
   * - L7
     - any corner not named tt, ss_cold or ff_hot: the trim command held its resistors in a
       table keyed by corner name.
     - medium
     - The trim command simulates the rdac at the corner (13 operating points at each of 0, 27
       and 70 C, with the core placed unpowered before it so that a sample draws the same
       mismatch as in osc32k) and builds R and TC at every code from them. The period model
       takes its other parameters from the block session at the corner (model/period.py),
       and nothing is keyed by corner name. A corner whose models are missing fails with a
       message that names it.
     - tests/test_trim_sessions.py: an unseen corner (sf_mid) and an unservable one
       (sf_nokit).
   * - P1
     - tt, 10 samples, extracted core: a 9% delay share alone leaves the worst sample about
       60 ppm/C under the window's top.
     - high
     - 989 kohm of the res_high_po fixed part is built in res_generic_po (eleven pieces of
       548 um at W = 0.35, 2110 um2 of body), which moves the window at tt from -85 to +494
       up to +3 to +581 ppm/C.
     - rdac bench tc_window_lo and tc_window_hi; trim bench tc_headroom_ppm at every corner
       and each sample's alpha_opt.
   * - P4
     - tt, extracted core: voutp reaching M6 through the arrays adds 10 to 15 fF and couples
       to rtop.
     - high
     - layout/core.py places the M6 units in one diffusion between the two M2 halves and
       prints the extracted wiring against the budget. With the M5 pair under the CS device
       voutp was 11.7 fF against 10 (missed). The four M5 strings of the mirror resize put
       two voutp drains 82 um apart, and voutp was 19.5 fF (missed, at bd9142c). The strings
       are now drawn in two rows, M3 and M4 crossed between them and the voutp drains of
       the M5 pairs one above the other: voutp was 13.7 fF (missed, 9.1 fF of it to vss, at
       2e30ede). The row between M6 and the M5 rows now holds MCS, the clamp and the discharge
       switch alone, vint is joined over the M6 diffusion instead of on a track beside voutp,
       and the voutp links are in met4. voutp is 9.2 fF (met) and voutp to rtop 0.002 fF
       against 0.05 (Verification, "The voutp wiring of the drawn core"). The buffer is drawn
       in rows of its own, and its nets carry 1 to 13 fF instead of 22 to 37.
     - Extraction printed by layout/core.py --extract; the drawn core's own configuration
       signoff/core.toml.
   * - D1, B1, B2, B3
     - ss_cold, supply dips to 0.6, 0.3 and 0 V, and tt, a dip to 0.6 V: the reference did
       not restart within 3 ms, since vbp rose with the returning supply on its capacitor to
       vdd, the start-up capacitor kept its charge, and a detector of M1 copies on vbn read
       the injector's current into vbn as a live reference.
     - high
     - The detector compares one M3 unit on vbp (mdp) with an NMOS copy on vbn at about
       Iref/20 (mdn), so it judges the reference by its mirrors and its trip is a device
       ratio and not a supply-set pull-up; an absolute bias (mba, mbb, mbn, mab) lets it
       fire from the all-zero state. While it fires, mds empties the start-up capacitor, so
       the injector (four long PMOS units on s, the switch next to vbn) starts again, and
       mpd pulls vbp down through mpl, a long NMOS on vbn, which limits the pull-down to a
       few Iref and lets it go as the reference returns. The devices are drawn in three
       rows at the foot of the core. The supply-dip grid then found short dips (0.6 V for
       1 us, 0.8 V for 10 and 100 us) that left the mirrors and M1 both starved at
       ss_cold, which the ratio reads as alive. A supply-return kick (ck from vdd onto the
       gate of mkd, an lvt switch across cs, let down by mkl, an M1 copy) now empties cs
       on every fast return, so the injector restarts the reference as at power-up, and
       the fire inverter's pull-down is 2 um long, so the sense node fires about 1.6 times
       sooner.
     - brownout bench (eight cases: 200 us dips to 0.6, 0.3 and 0 V, 0 V dips with s forced
       to 0.5 and 1.0 V, a 500 us fall and rise, a start with the reset latch and clock at
       mid-rail, a 1 us dip to 0.6 V) and the project rows brownout_recovery (at most 3 ms) and
       brownout_rtop_settle (at most 5%) at every corner on the extracted core; detector
       bench, the project rows detector_trip_share (2 to 25% at 1.62 and 1.98 V at every
       corner) and detector_current (at most 1 nA at tt), on the schematic of ref, since
       they read device currents; startup bench re-arm case. Figures in Verification,
       section Supply dips. Faults startup_on_vbp and startup_no_emptying, planted in the
       schematic and the drawn core alike.
   * - D2
     - tt, the ten samples on the extracted core: alpha_opt's sigma was 145 ppm/C against
       100, so the configuration still simulated the schematic with estimated wire loads.
     - high
     - signoff/osc32k.toml lists core with its layout key, so every row that places the core
       simulates Magic's extraction of build/layout/core.gds; the estimated wire loads are
       gone from the netlists. alpha_opt_sigma stands on the pending list with its figure.
       Three attempts were recorded on the extracted core (mirror strings, M2 and the
       amplifier given the mismatch of larger areas through the kit's mult; Verification,
       attempts on alpha_opt's spread); the third meets the row in emulation with devices
       that are not drawn, and the row carries them as out_of_reach.
     - The rows of signoff/osc32k.toml in the clean-clone CI run (Verification, section
       Results on the extracted core).
   * - D3, B5
     - .ci/run with every row on the extracted core: thirteen trim sessions of about 25 min
       each, and a full grid of supply dips at about 17 transients a corner.
     - medium
     - The trim bench takes windows of four periods from 300 us at a 20 ns step (L5); the
       brownout bench runs eight cases in one session a corner, each with 400 us of running
       before the dip, and stops 0.7 ms after the return once clk has held its period for
       0.5 ms. The full grid is `make brownout-grid`, outside CI; run on the extracted core,
       it found short dips that left the reference dead at ss_cold; the dip to 0.6 V held
       1 us is now the brownout bench's eighth case (D1). On the final core every point of
       the grid restarts at every corner (within 187 us at ss_cold). The trim bench now runs
       13 transients instead of 19, since the period model needs the probe code at two
       temperatures and three block codes instead of four probe codes at two.
     - The time of the clean-clone run, recorded in Verification, section CI time (53 min
       at 68c1d0d); the grid's results in Verification, section Supply dips.
   * - D4
     - `make osc` on a clean clone printed 32.90 kHz and 113.1 nW and exited 1 on the missed
       ripple row.
     - medium
     - The main job is tools/osc.py, a plain ngspice deck with the kit's model library, which
       exits 0 when the oscillator ran and printed its figures and 1 when ngspice fails or a
       figure is missing.
     - tests/test_osc_plain.py; `make osc` in the clean-clone CI run.
   * - B4
     - any return where clk runs in bursts: a figure taken at the second clk edge reads tens
       of microseconds while the reference keeps dying.
     - medium
     - The restart is the first clk edge after which every period stays within 1% of the
       period before the dip to the end of the run, with at least three such periods and
       clk still running at the end; none found prints no figure, which fails the row. The
       bench also prints rtop's settling against its value before the dip.
     - tests/test_brownout_bench.py runs the bench's measurement on a behavioural oscillator
       with a known restart: a burst before the restart, a clock that rises with the
       returning supply, a clock at twice the period, a dead clock, the worst case in either
       order, rtop 3% off. The fault startup_no_emptying fails reference_rearm in CI. Run
       once outside CI against the brownout bench at ss_cold on the extracted core (scratch
       copy of 1913ccb with the rounded edge counts, the fault patch applied), it gave no
       steady clk within 3.1 ms in each of the first five cases, with rtop 83 to 100% away
       from its value before the dip; that run was stopped there, before the last two
       cases.

Changes made after the review
-----------------------------

The circuit work moved the design away from the reviewed plan in the points below. They were
made to fix failures seen in simulation (see Design failures). The changes after the review of
the first landing, listed last, have not been through a review of their own.

- The reference loop has its dominant pole on vbp (2 pF to vdd) instead of a Miller
  capacitor, and MR, a channel from n2 to vbn with no DC current, limits the M4 stage gain.
- Iref is about 15 nA at the nominal code (RDAC nominal 4.3 Mohm) instead of 10 nA, to bring
  the delay share down. The reference draws about 36 nA against its 30 nA budget, and the
  whole oscillator about 71 nA against 83 nA.
- The RDAC is sized to the card TC (R1), and the Cint range pin cr was added.
- A latch holds rst from the comparator's trip until a timer at 3 Iref ends the pulse, and
  voutp is clamped while rst is high. The discharge switch has a driver stage of its own.
- The CS stage is an lvt device, so the trip sits about 0.1 V under vbn.
- vbn has 2 pF to vss at the comparator, and vbp one capacitor of 2 pF to vdd in the
  reference; the second vbp capacitor (1 pF) was merged into it.
- The start-up has a supply-return kick (ck, mkd, mkl) besides the ratio detector, since a
  fast return can starve the mirrors and M1 together.
- The range segment is two Cint units (about +25% of the period), so the slow and fast
  corners trim away from the ends of the cp string.
- With six Cint units the nominal code is cp = 26, cc = 13, cr = 0, the code that typical
  trims to, so Iref at the nominal code is about 12.9 nA at tt instead of 15 nA. The
  delay share there is 11.7% (osc bench, schematic).
