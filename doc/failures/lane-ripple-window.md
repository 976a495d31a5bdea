# Ripple bench: one edge position cannot serve both supply corners

The ripple's edges were first placed 0.40 to 0.60 ns after the transmit edge, in the middle of the sense window seen at tt. At ss_hot they then fell about 80 ps before the receiver's precharge release, outside the window.

The receiver's sense window moves with the corner. With the redesigned clock receiver it runs from 0.49 to 1.07 ns after the transmit edge at ss_hot (1.08 V) and from 0.22 to 0.52 ns at ff_hot (1.32 V), so a 200 ps edge cannot lie well inside both.

The ripple delay is now a function of the supply, `{vdd > 1.2 ? ... : ...}`, which centres the edge in the window at both ends (0.79 ns at ss_hot, 0.41 ns at ff_hot). It has to be moved whenever the clock receiver's timing or the co-simulation delay changes, since either one shifts the window against the fixed 8 ns ripple.
