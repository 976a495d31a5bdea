# Sequencer setup missed at the slow corner

The routed sequencer missed setup at the slow corner by 435.5 ps at 1 GHz with the 5% derate, while hold at the fast corner passed with 123.5 ps and routing was clean (flow run of 2026-12-23, rtl/sequencer.sv of commit ae22fe8, routed layout with extracted parasitics).

Cause: the worst path runs from one bit of the warm-up counter through an and4, a nand4, a buffer and an a21oi to another bit, which is 0.31 ns from clock to output, 0.91 ns of logic and 0.20 ns of setup at 1.08 V and 125 C. The half-period count, the phase decode into req, tx and d, the mode register and both gating cells' enables miss by 0.03 to 0.43 ns in the same way. The flow's timing repair left these paths open (RSZ-0062).

Fix: the sequencer is retimed so that no path has more than about two gates between registers, with its ports and their timing unchanged, and then routed again with `make flow`. sequencer_setup stays in signoff/pending until the flow reports a slack of at least 0 ps.
