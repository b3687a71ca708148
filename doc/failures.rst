Design failures
===============

Each failure met while designing osc32k, with its cause and the fix taken. All were seen in
ngspice on the schematic at the corner named.

Reset pulse cut short (tt, 27 C)
   The first buffer had the reset assist on cmpo driven from rst through a small inverter.
   The assist lifted cmpo as soon as rst crossed mid-rail, so rst peaked at 1.3 to 1.6 V and
   clk never reached mid-rail. The assist now takes its gate from clk, the last stage, so
   cmpo is lifted only after the pulse has gone through every stage.

voutp slow to return after the trip (tt, 27 C)
   After the trip voutp rises towards vdd, and M6 alone pulls the comparator's output
   capacitor back in microseconds. rst now clamps voutp to vss through a long-channel NMOS.

Short-channel starving devices (tt, 27 C)
   NMOS starving devices of L = 0.25 and 0.5 um at vbn carried about a fifth of the current
   that W/L scaling from the 2 um unit predicts, so clk fell in hundreds of nanoseconds. The
   starving NMOS are now 2 um long and only their width scales.

Bias lines kicked by the comparator (tt, 27 C)
   At each reset M6 couples the steps of vint and voutp into vbn (a 34 mV drop), and the
   reference carried the disturbance for tens of microseconds. Decoupling capacitors on vbn
   (to vss) and vbp (to vdd) at the comparator hold both lines within about 10 mV.

Miller-compensated reference loop (tt, 27 C, and ff_hot, 0 C)
   The PD-AMP is non-inverting from n2 to vbp, so a Miller capacitor from its output to n2
   is local positive feedback (a right-half-plane pole near 1 Hz). Moved across M4, it gave
   -36 degrees at 0.5 pF, and the best variant latched off during a 1 ms supply ramp and at
   a comparator trip, which the capacitor start-up could not re-arm. A kick of 100 nA for
   100 ns into vbn also collapsed it within 200 us. The loop now has its dominant pole on
   vbp (2 pF to vdd) and MR, a channel with no DC current from n2 to vbn, holds the M4 gain
   near 4, for 87 to 90 degrees at every corner.

Stacked PD-AMP mirror (tt, 27 C)
   Ten P units in series for MA3 and MA4 could carry at most a tenth of the M3 current,
   exactly the share of MA1, so the operating point settled at 31 nA with vbp at 45 mV. The
   mirror is now one W = 0.55, L = 5 device a side.

Zero-current operating point in the benches (ff_hot, 0 C)
   The DC operating point of the loop and ref benches found the zero-current solution even
   with nodesets. Both benches take their operating point from a power-up transient.

Partial discharge of Cint (tt, 70 C)
   The first discharge switch (W = 0.42, L = 1) left 3 mV on Cint after the shorter reset
   pulses at 70 C, and the residue moved the period by 0.6 us against 0 C (about
   -300 ppm/C). The switch is now W = 1, L = 0.2, about 1.3 kohm.

Comparator delay share (tt, 27 C)
   With an 88 fF capacitor on voutp and Iref at 12 nA, the comparator, buffer and reset
   delays took about 27% of the period, and the optimum resistor TC was beyond the
   +514 ppm/C of res_high_po. The capacitor was removed and Iref raised to 15 nA (RDAC
   nominal 4.3 Mohm), for about 16%.

Supply sensitivity of the reset loop (tt, 27 C)
   The reset pulse, the clamp release and the buffers scale as C VDD / I, and took the
   period from 30.33 to 30.65 us over 1.62 to 1.98 V (2.9%/V). The clamp is now released by
   rst directly, and stages 1 and 2 and the clamp inverter carry 4 to 8 Iref (about
   1.1%/V at the nominal code).

False operating points of res_xhigh_po strings (ff, 70 C, 1.62 V)
   One RDAC code converged with inner nodes near 100 V, where the kit's behavioural body
   has a negative-resistance branch. The rdac bench uses gmin stepping first
   (option noopiter) and checks that every string node lies between 0 and vdd.

pfet_01v8 bins with negative Pclm (ss)
   pfet_01v8 with W = 1 um and L of 8 um or more, or W = 0.42 um and L = 20 um, stops
   ngspice at the ss corner with a negative Pclm. Long PMOS devices use W = 0.55 um.

One-shot start-up after a disturbance (tt, 0 and 70 C)
   With vbn pulled to vss for 1 us in the running state, the reference stayed in its
   zero-current state (vbn about 30 mV, 3.4 ms later) and clk stopped, because cs was still
   charged and msi could not fire again. A detector now senses the reference current all
   the time and empties cs while the current is absent, so msi fires again.

Pull-up of the start-up detector (tt, ss and ff, 0 to 70 C)
   A W = 0.55, L = 20 um PMOS with its gate on vss carries about 700 nA, so a pull-up of
   1 nA would take hundreds of such units in series, and the off-current of a PMOS spans
   four decades from ss at 0 C to ff at 70 C. The pull-up is a weak-inversion copy of two
   PMOS diodes in series, 0.26 nA at tt (0.016 nA at ss_cold, 0 C, and 3.9 nA at ff_hot,
   70 C).

Cascoded trip node (tt, 0 to 70 C)
   A cascode between the M6 drains and voutp, biased from a regular diode over an lvt
   diode, cut the comparator delay from 4.16 to 1.56 us (delay share 6.7%). The bias set
   the swing of the M6 drains, and that swing fell by about 0.1 V from 0 to 70 C, so the
   comparator delay fell from 2.0 to 0.82 us and the optimum resistor TC rose to 690 ppm/C,
   beyond the window. The cascode was removed. The small lvt CS device alone gives a delay
   that falls from 2.89 to 2.43 us over the same range (osc bench at tt, 0, 27 and 70 C).

rtop ripple from the charge of M6 (tt, 27 C)
   At each reset vint falls by about 70 mV and M6's inversion charge, about 10 fC, is drawn
   from vbn, which drops 5 to 6 mV and recovers through the diode M1 over about 10 us. rtop
   follows vbn, so its ripple over the ramp is 3.9% of Vref against the 1% aimed at. Three
   changes were simulated at tt and none reached 1%: a cascode on the M6 drains (3.8%, see
   above), 6 pF instead of 2 pF on vbn (1.8%), and M1, M2 and M6 units of W = 4, L = 1
   instead of W = 2, L = 2, which cuts the charge with L squared (2.5%, with the comparator
   and bias levels moved too far to keep). The ripple is on the pending list.

Reset latch held at mid-rail (sf, 0 C)
   With voutp clamped by rst, the loop from voutp through cmpo, the two stages and the
   latch back to the clamp found a resting point after a slow trip: rst and hold stood near
   0.86 V, the timer never started and clk stopped 2.7 ms after a re-arm. The clamp now
   takes rsw, two stages after rst, so the latch is set before the comparator is released.

Reset timer started half way (ss, 0 C, resistors and capacitors low)
   The timer's switch sat between its current source and tm, and the node between them
   charged to vdd while the switch was off. At the next reset that charge jumped tm to
   0.46 V, the pulse fell to 185 ns and 347 uV stayed on Cint. The switch now sits between
   vdd and the source of the current source, and the discharge switch is W = 2.

Trim at the bottom of the cp string (ss_cold)
   With seven Cint units of 28.4 um the oscillator ran at 26.87 kHz at ss_cold on the
   nominal code, so the trim took cp = 0 to reach 32.768 kHz. Near cp = 0 the codes within
   half a step of the target span only +439 to +606 ppm/C, alpha_opt (297) fell below them
   and the headroom was -142 ppm/C. Seven units of 27.2 um raised it to 92 ppm/C. Six units
   of 28.9 um, with the range segment still two units, raise the untrimmed frequency by
   about 10% and give 196 ppm/C at ss_cold, while ff_hot keeps 133 ppm/C with cr set.

Untrimmed frequency above the typical window (tt)
   Six Cint units instead of seven moved ss_cold's trim off the bottom of the cp string, but
   they also raised the untrimmed frequency at tt on the nominal code from 34.04 to
   37.61 kHz, above the 36 kHz limit of the typical row (CI run at 0d1b009). tt now trims at
   cp = 26. The fixed part of the resistor or the nominal code has to move so that tt sits
   near 32.768 kHz untrimmed, without taking ss_cold back to the end of the string.
   Raising the fixed part would have done that, since ss_cold trims 21 codes below tt. The
   corners trim from cp = 5 (ss_cold) through cp = 26 (tt) to cp = 25 with cr set (ff_hot),
   and cr is worth about 18 codes, so cp = 26 with cr = 0 is the middle of the span the
   corners use. The nominal code of the benches moved from cp = 13 to cp = 26, cc = 13,
   cr = 0: the osc bench on the schematic gave 32.78 kHz at tt, 26.00 at ss_cold and 42.19
   at ff_hot (signoff sim, one corner at a time). Iref at the nominal code falls from 15 to
   12.9 nA at tt (ref bench), as it already was at the trimmed code.

Supply sensitivity of the drawn core (tt, ss_cold, ff_hot, extracted)
   With the drawn core in the trim bench, the supply sensitivity after trim was 4.2 to
   5.1 %/V against 2 (scratch run at ee24669), while the schematic gave 0.5 to 1.2. The
   edges of the reset loop, timed one by one at 1.62 and 1.98 V on the extracted core at
   tt, showed two causes. The latch releases rst only once s2 is high again, that is once
   the comparator has recovered, and the drawn cmpo (15 fF) was lifted by the comparator's
   load at about 2 Iref, so the release waited 206 ns at 1.62 V and 464 ns at 1.98 V for
   it instead of for the timer. The starved stages at 4 to 8 Iref added 20 to 65 ns more
   each on 6 to 12 fF of drawn wiring. A pull-up of about 32 Iref, switched by clk, now
   lifts cmpo once the clamp has turned the CS device off, and the starved stages after
   the first carry about 32 Iref (short sources on the same bias; the first stage 8 Iref).
   The cmpbuf bench on the extracted core at tt then gave 0.85 %/V for the loop's delays
   with the strings drawn in one row and 1.30 %/V with the two-row strings, against 4.20
   before. The schematic power fell from 114.5 to 113.1 nW, and rtop's ripple rose from
   4.05 to 4.92% (osc bench, schematic, tt).

Comparator edge not measured at ff_hot (osc bench)
   With the faster buffer, the clamp and the cmpo pull-up act within about 40 ns of the
   trip, and at ff_hot cmpo turned back at 0.904 V, above the bench's fixed 0.9 V level, so
   the osc bench found no cmpo edge and gave no figures there (CI run at c12ad23). The
   oscillator ran normally (waveforms of that run's deck). The bench now takes cmpo's edge a
   quarter of the supply below vdd.

Main command failed although the oscillator ran (tt)
   `make osc` ran the osc bench through `signoff sim`, which exits 1 whenever a row other
   than a stretch row is missed. On a clean clone it printed 32.90 kHz and 113.1 nW and then
   failed on the rtop ripple row, so an integrator would read a working oscillator as a
   broken build. The main job is now tools/osc.py, which runs benches/osc.sp as a plain
   ngspice deck with the kit's model library and the schematic netlists. It exits 0 when
   the deck runs and prints freq_khz and power_nw, and 1 when ngspice fails or a figure is
   missing (tests/test_osc_plain.py). On the schematic without estimated wire loads it
   printed 33.33 kHz and 111.5 nW at tt.

No restart after a supply dip (ss_cold and tt)
   After 200 us dips to 0.6, 0.3 and 0 V at ss_cold, and to 0.6 V at tt, the reference
   stayed near zero current for the 3 ms that followed. During the dip vbn kept 0.3 to
   0.4 V on its capacitor; when the supply returned, the capacitor from vbp to vdd lifted
   vbp with it and switched the PMOS mirrors off, the start-up capacitor had kept its charge
   through msc's drain junction, and the detector, two M1 copies on vbn against a
   supply-set pull-up, took the injector's current into vbn for a live reference. The
   start-up circuit was rebuilt: a ratio detector (one M3 unit on vbp against an NMOS copy
   of about Iref/20 on vbn) with an absolute bias for the all-zero state, a switch that
   empties the start-up capacitor while the detector fires, and a vbp pull-down limited to a
   few Iref by a long NMOS on vbn. The brownout bench restarts every case at every corner
   (Verification, section Supply dips).

Injector stack draining into vbn (tt, extracted)
   With the injector's switch (the unit whose gate is s) next to vdd, the three inner nodes
   of the four-unit stack were left charged when it turned off and drained into vbn for
   hundreds of microseconds, so the period still moved by 140 ppm between the trim bench's
   settling windows. The switch is now the unit next to vbn, and the period is within 15 ppm
   of its final value from 301 us on.

Trim transients at a 10 ns step on the extracted core (tt, ff_hot)
   The 10 ns step at reltol 1e-5, chosen on the schematic, read the period 103 ppm long at
   tt and 141 ppm at ff_hot against a 1 ns step on the extracted core, past the 100 ppm
   allowed. reltol sets most of the error. The trim bench runs at 20 ns with reltol 1e-6,
   within 41 ppm at every corner (Verification, section Convergence).

Brownout bench crashed on a clock edge at the return (tt, extracted)
   The bench counted clk's rising edges after the supply's return from the samples and then
   asked meas for each of them. On the extracted core clk rose with the returning supply
   and crossed half of it about 1 ns before vdd reached 1.618 V, with the next sample after
   that instant, so the count held one edge that meas, which interpolates, did not find;
   ngspice then failed the measure and crashed (signoff sim at tt). An edge now counts only
   when the sample before it also lies after the return, and tests/test_brownout_bench.py
   plants such an edge in a behavioural oscillator. At ss_cold the bench then crashed with a
   segmentation fault: the count of 16 edges, taken as the mean of a 0/1 vector times its
   length, came out as 15.999999999999998 over 133,288 samples, so the vector made for the
   edges was one element short and the loop wrote past its end. The counts are now rounded
   to whole numbers. In the supply-dip grid at ff_hot a measure failed again, with 29 edges counted and 28
   found: meas takes its from as the return written out by $& with six significant digits,
   up to 5 ns away from the return itself, so an edge just after the return could be counted
   and not found. An edge then counted only when the sample before it lay 10 ns after the
   return. The bench now times the edges from the same samples that count them, by linear
   interpolation, and keeps the period and rtop before the dip in ngspice's const plot:
   as strings they had kept only six digits, which put a floor of about 1e-4% under the
   rtop settling figure.

Start-up bench stalled at a 1 us step (ff_hot, 0 C, extracted)
   On the extracted core at ff_hot, 0 C, the startup bench's 10 us ramp gave a clock for
   about 400 us and then clk held near 1.45 V with rtop at -0.51 V to the end, so the
   reference seemed to settle only after 2992 us and the re-arm case found no clock
   (signoff sim at 78c76d1). The same deck at a 10 ns step ran on without a stop, and at 250
   and 100 ns it gave the same first cycle, settling and re-arm within 1 us (53.4, 121.4 to
   121.8 and 387 to 388 us), so the stall was the step. The bench now runs at 250 ns.

Mirrors starved after a supply return (ss_cold and tt, extracted)
   The supply-dip grid on the extracted core found that a dip to 0.6 V held for only 1 us
   left the reference at ss_cold near zero current for the 3.1 ms that followed, with rtop
   91% below its value before the dip, and at tt the same dip restarted only after 2280 us.
   Run later at 34c49a1, the dips to 0.8 V held 10 and 100 us at ss_cold gave no clock
   either. Waveforms at ss_cold (a scratch deck of the grid point, 10 ns step) showed the
   cause. vbp, on its capacitor to vdd, followed the falling supply below vss, where ma1
   (whose gate is the held vbn) conducted backwards and held it near -0.26 V, and the
   returning supply then lifted it to 0.75 V, 0.2 V above its running level, so the mirrors
   came back at a few percent of their current. vbn fell with them, so the ratio detector
   read a live reference, and the loop climbed back only at the rate of ma1's current on
   vbp, about 5 mV per millisecond.

   Three changes were tried on scratch copies of the extracted netlist and dropped. With
   vbp's capacitor on vss the 1 us dip restarted in 67 us, but the mirror gates still tie
   vbp to vdd, so during a 100 us hold vbp sank with the supply, the return overdrove the
   mirrors, and the amplifier overshot vbp into the same starved state: no clock after
   100 us holds at 0.3, 0.6, 0.8, 1.0 and 1.2 V at ss_cold (grid on the redrawn core at
   68438d8). A capacitor split between vdd and vss (1 pF each) left the reference dead after
   a 1 us dip to 0 V, and a mirror copy in series with ma4 to limit the overshoot left it dead
   after a 100 us fall and rise. The fix acts on the return itself: a small capacitor from
   vdd couples the supply's fast return onto a node that drives an lvt switch across the
   start-up capacitor, so the injector restarts the reference as at power-up, and an M1 copy
   lets the node down once the reference carries current again. The fire inverter's
   pull-down, whose gate was most of the sense node's capacitance, is now 2 um long instead
   of 8, which brought the re-arm at ss, 0 C from 2320 to 1493 us. With both, the scratch
   netlist restarted the 1 us dip to 0.6 V in 116 us at ss_cold and 93 us at tt;
   Verification, section Supply dips, gives the grid.

Start-up capacitor held empty after power-up (ss_cold, extracted)
   With the supply-return kick's pull-down an M1 copy of about Iref/40, the kick node stayed
   above mkd's threshold for over a millisecond after the trim bench's 10 us supply ramp at
   ss_cold, so cs was held empty and the injector kept feeding vbn while the bench took its
   windows. The period at 17.5 C and 1.62 V then moved by 101 ppm between two windows and
   the bench stopped (CI run at 226c815). The pull-down is now an M1 unit, which lets the
   node down within tens of microseconds once vbn carries current.

Period model off at codes far from the block codes (tt, mismatch samples, extracted)
   The first period model took R(code) from the rdac simulated alone. A sample draws its
   mismatch in the order of the netlist, so the rdac alone drew other numbers than inside
   osc32k, and at the trimmed codes of samples 2 and 6 (cc = 24 and 26, eleven codes from the
   block codes) the model missed the transistors by 0.52 and 0.42% (signoff sim of the trim
   bench at tt before the change). The rdac of sample 2 placed behind an unpowered core gave
   3885 ppm more at cp = 2, cc = 24 than alone, the model's own error there. The rdac deck
   now places the core, unpowered, before the rdac, as osc32k does.
