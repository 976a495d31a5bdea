# Clock receiver fell idle at start-up with a larger amplifier

A sense-enable timer from a poly resistor into a gate capacitance was tried in clock_rx, together with a clock amplifier of 3 um NMOS and 6 um PMOS in place of 2 um and 4 um and a faster ck_raw and pc path. It met the sense margin at the low split supply and the early margin with the transmitting die faster, but lane_fast at ss_cold gave 16 errors. The receiver went idle from 31 to 337 ns and made no sense enable in the first 36 bits.

Cause: the idle monitor's Schmitt trigger barely sees the clock's low half at ss_cold, and not at all while the pad's bias settles after start-up. At the operating point the pad sits at the amplifier's trip point, and the forwarded clock starts low, so the pad first swings from the trip point upward by its whole step. It reaches below the trip point only as the feedback resistor moves its mean down, with a time constant of about 50 to 60 ns. With the pad falling, s falls only when the pad is about 0.22 V below the trip point at ss_cold (monitor alone, slow DC ramp). The settled pad reaches 0.34 V below it with the 2 um by 4 um amplifier and about 0.30 V with the larger one, whose input capacitance takes some of the pad's swing. With that little overdrive, s took most of a 1 ns half period to fall and in many bits stopped at 0.25 to 0.4 V. The timer on s ran out at 30 ns, and alive came back only when t_high was recharged by enough of these partial pulses.

The kept receiver has the same fault, hidden by the 256 ns warm-up. In copies of the lane_fast deck at ss_cold, run for 350 ns in plain ngspice, alive was low from about 35 to 220 ns with the 2 um by 4 um amplifier and from 31 to 335 ns with the larger one. A bench of the receiver alone, driven through 140 fF from a 500 MHz square wave, shows the drop at tt (22 to 51 ns) and ss_hot (26 to 85 ns) as well, but not at ff_hot.

Fix: the Schmitt trigger's NMOS pair is widened from 0.3 um to 0.5 um and its upper feedback device from 0.45 um to 0.6 um, so that s falls sooner and harder. With the pad falling, s now falls 0.19 V below the trip point at ss_cold and 0.11 V below it at ff_hot, against 0.22 V and 0.13 V before, and with the pad rising s rises 0.11 to 0.20 V above it, as before. In the same lane deck at ss_cold with the larger amplifier, alive came back at about 100 ns and s swung rail to rail in every later half period. The Schmitt trigger idles with one side off, so the change adds no idle current.
