# Clock receiver fell idle with a larger amplifier

A sense-enable timer from a poly resistor into a gate capacitance was tried in clock_rx, together with a clock amplifier of 3 um NMOS and 6 um PMOS in place of 2 um and 4 um and a faster ck_raw and pc path. It met the sense margin at the low split supply and the early margin with the transmitting die faster, but lane_fast at ss_cold gave 16 errors. The receiver went idle from 31 to 337 ns and made no sense enable in the first 36 bits.

Cause: not confirmed. The likely one is that the larger amplifier loads the clock pad and takes swing from the idle monitor, which shares the pad, so its Schmitt trigger stops seeing the clock.

Fix: the change was taken out, and clock_rx keeps its six-stage delay line. The attempts are in doc/attempts/sense_enable.md, and the item stays open as sense_enable_tracking.
