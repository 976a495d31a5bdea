# Lane model 15% high at tt, and its decision instance undecided at ss_cold

The first model put N2's whole step into the sensed difference and treated N3 as moving only by the switch charge, the kickback and the residual. At tt it gave 109.2 mV against 95.0 mV for the extracted slice (15.0%), and at ff_hot 107.3 mV against 100.0 mV (7.3%).

Cause: with sense enable low the input pair's tail floats, so when N2 rises the tail follows it and pulls N3 up through the other device's gate. In the reference instance N3 rose 12 mV more than the switch charge alone for a one and 2.6 mV more for a zero, at tt. The worst bit also came from the deck's start: the phases began outside the precharge and the VDD/2 nodes were still settling, so N1 started the first measured one 41 mV above VDD/2.

Fix: the decision instance now gives the share of N2's step that reaches N3 before sense enable, for each polarity, against the switch instance's steps over the same interval, and the model carries it. The phases start inside the precharge, and the transmitter's swing is kept for each pair of bit and previous bit. The model then came within 1.9% at tt and 1.4% at ff_hot.

The same runs found that the decision instance's small inputs (0.9 fC, about 20 mV) were not decided inside the sense window at ss_cold, where the residual of an opposite decision took 12 mV off them, so the bench stopped. The small and large inputs are now 2.6 fC and 5.2 fC (about 70 mV and 140 mV), which bracket the lane's signal. The residual first included the previous input, which the precharge had to remove through the switches, whereas in the lane N1 takes it back through the channel. The injected charge now comes out again as the transmitter's precharge returns N1, and goes in only after the release has ended at ss_cold, so that the equaliser takes none of it. With the far plate held by a precharged transmitter in both the switch and decision instances, the four corners came to 4.3% (tt), 4.2% (ss_cold), 5.4% (ss_hot) and 2.2% (ff_hot).

These runs were made with `signoff sim signoff/jelpadlink.toml model --corner CORNER` on the extracted slice.
