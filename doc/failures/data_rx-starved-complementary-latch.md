# Complementary StrongARM starved at ss_cold

The first complementary sense flip-flop stacked both input pairs on one latch: the NMOS pair under the cross-coupled NMOS, the PMOS pair over the cross-coupled PMOS, and the sense nodes equalised at mid-rail during reset. In the slice bench at ss_cold it left 8 of 14 ones undecided when sense enable fell, and at tt it took about 300 ps for either polarity against 95 ps for a one before.

Cause: every regeneration current has to pass one of the input devices, whose gates sit at VDD/2. Near threshold at ss_cold they starve both ends of the latch, and a latch that starts at mid-rail has no full-swing device to help it.

Fix: the NMOS StrongARM was kept as it was, with its sense nodes reset to VDD, and the PMOS pair was moved off the latch. It now charges two small nodes (x_p, x_n) that drive assist devices beside the latch, so that a zero is pulled down by a device whose gate swings to VDD. The attempts are listed in doc/attempts/sense_decision.md.
