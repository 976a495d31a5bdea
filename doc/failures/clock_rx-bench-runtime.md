# Clock bench: control script errors, run time and operating point

The first clock bench stopped in ngspice, because `round` is not a function in control scripts. It also simulated 800 ns at a 20 ps step and took 358 s at tt. Sampling now uses `floor(x + 0.5)`. Note also that `>` inside a `let` expression is read as an output redirect ("ambiguous output redirect"), so comparisons in `let` use `gt`.

The run was cut to 250 ns at a 50 ps step. The 100 Mb/s instance starts from its operating point instead of settling from the supply ramp, and its last 10 half periods still come after more than two R_f C_in at ss_cold. A run then takes about three minutes a corner.

With the data receivers as real loads, the operating point failed at ss_cold (gmin and source stepping both failed, with NaN on the kit buffer's inner node). The idle clock receivers sit at their trip points with no forwarded clock, and so do the loads' precharge switches and latches. `.options rshunt=1e12` in the bench lets the operating point converge. It adds 1 pA/V to each node, which is negligible against the 285 kohm feedback resistor.
