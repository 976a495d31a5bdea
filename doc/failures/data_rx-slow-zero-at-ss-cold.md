# Sense flip-flop too slow for a zero at ss_cold

At ss_cold the 500 Mb/s lane printed 63 errors. Every decision of the sense flip-flop was right, but a zero took about 560 ps from sense enable to decide, against 180 ps for a one. It came after the transmitter had released N1 (release margin -81 ps) and just before sense enable fell, so the SR latch never saw it and q stayed high.

Cause: N2 and N3 rest at VDD/2, 0.54 V at 1.08 V. For a zero, N2 falls by about 170 mV and the decision is carried by the reference device alone, whose gate sits at 0.54 V, close to its threshold at ss and -20 C. The input pair at L = 0.2 um then integrates too slowly. This is the headroom case that the design review had raised without showing it.

Fix: the input devices were made 4 um by 0.2 um in each half (1.6 um2 a side) and the tail 4 um, which doubles the current at the same gate voltage. The lane then gave zero errors at ss_cold with 37 ps of release margin and 109 mV of sense margin. A shorter channel (4 um by 0.13 um) was tried first and was worse at both slow corners, because the short device's threshold is higher in this process. The attempts are listed in doc/attempts/prbs_500m_ss_cold.md.
