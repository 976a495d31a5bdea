# Clock receiver: hysteresis on the amplifier's output

With no forwarded clock the amplifier rests at its trip point, and 100 mVpp of 125 MHz ripple on the receiving supply moves that trip point by about half the ripple. The pad does not follow within a ripple period, so the amplifier's gain of 15 to 19 turns this into a swing of amp from 0.28 to 0.95 V at tt, 0.28 to 0.78 V at ss_cold and 0.34 to 1.01 V at ff_hot. The first cut put a Schmitt trigger on amp with thresholds 0.29 V apart at tt, and it toggled at 125 MHz through every stop at tt, ss_cold and ff_hot. A six-transistor Schmitt trigger gives at most about 0.6 V of hysteresis here, which cannot hold a swing that wide.

A diode-connected load on the amplifier then cut its gain to about 5, which brought the ripple on amp down to about +-140 mV, and the Schmitt trigger held. The amplifier's output no longer reached the rails, though, and the Schmitt trigger in the timing path switched late, so the clock bench gave 490 ps from the pad to the precharge release at ss_cold against 259 ps before, and 158 uA of clocked current against 59 uA.

The fix keeps the amplifier and its output inverter as they were and takes the hysteresis off the timing path. A quarter-size copy of the amplifier on the same pad, with a diode load for a gain of about 3, drives a small Schmitt trigger whose output s is held under the ripple (mon moves about +-90 mV, against thresholds 0.27 to 0.33 V away). Two timers on s run out when s stays high or low for more than 10 to 26 ns, and the receiver's alive signal gates ck, pc and sae through wide series devices. The clock bench then gave pad-to-release and pad-to-sae delays within 6 ps of the old ones at ss_cold and ff_hot.

These runs were made with `signoff sim signoff/jelpadlink.toml clock` and stand-alone ngspice decks of the receiver with its pad, clock_tx and data_rx load, on the schematic.
