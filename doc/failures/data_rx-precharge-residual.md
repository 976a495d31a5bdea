# Previous bit left on N2 by the transmitter's late return

With the new sense flip-flop the lane still showed 6.3 mV of N2 minus N3 at the receiver's precharge release at ss_cold, and 15 mV at the 1 um gap, although the flip-flop's own reset kick was cleared within the precharge in the slice bench.

Cause: the transmitter holds N1 at the rail until T/2 + t_L and only then returns it to VDD/2, while the receiver's precharge is back from T/2 + t_P, about 100 ps earlier. N1's return therefore pushes Cc times VDD/2 (3.8 fC at the 2 um gap) into N2 while N2 is held only by switches with VDD/2 of gate drive, and the tail of that charge is still on N2 when the next bit starts. N1 itself was also slow, because the transmitter's precharge PMOS had its well at VDD and sat up to 67 mV from VDD/2 at the release.

Fix: the transmitter's precharge switches are wider, with the PMOS well at vhalf, and the receiver's precharge returns only after N1 is back (see doc/attempts/sense_decision.md for the figures). A wider equaliser between N2 and N3 also halved the residual, but cost about 10 mV of sense margin and slowed zeros at ss_cold, so it was not kept.

## With the boosted core

With the boosted core on the extracted slice (capacitor at 0.7 um), lane_fast shows 10.3 mV at ss_cold, 6.6 mV at ss_hot, 3.9 mV at tt and 2.5 mV at ff_hot, and 10.2 mV at ss_cold with the kept 0.9 um capacitor. At ss_cold it is +7 to +10 mV in every data bit, whatever the bits before and after it, so it no longer carries the previous bit. It forms in the 100 ps before pc falls, while pc overshoots to 1.16 V at the start of its fall: N2 rises by about 20 mV and N3 by about 6 mV. An equaliser of 2 um in place of 1 um brought it to 6.9 mV but took 7 mV off the sense margin, so it was not kept. What moves N2 more than N3 at that instant was not found, and the 3 mV aim is not met at ss_cold and ss_hot.
