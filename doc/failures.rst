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

Unstable first reference loop (tt, 27 C)
   The first reference, with the Miller capacitor and the PD-AMP at 1 nA a side, rang at
   about 10 kHz after a 100 nA, 100 ns kick into vbn and collapsed to the zero-current state
   within 200 us. Its start-up node had been charged high and could not restart it.

pfet_01v8 bins with negative Pclm (ss)
   pfet_01v8 with W = 1 um and L of 8 um or more, or W = 0.42 um and L = 20 um, stops
   ngspice at the ss corner with a negative Pclm. Long PMOS devices use W = 0.55 um.
