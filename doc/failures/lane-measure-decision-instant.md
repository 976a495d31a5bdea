# Lane window margins timed from the sense node, not from the SR latch

The design review's case R13 found positive late and release margins at the 1 um gap at ss_cold while the lane gave 10 errors. lane_measure.py took a bit's decision where the losing sense node (the lower of sa_p and sa_n) passed VDD/2. In the failing bits sa_n fell only to 0.33 to 0.35 V before sense enable fell and restored it, which counted as a decision although the SR latch was never reset.

Cause: the output inverters between the sense nodes and the SR latch need a deep and long enough fall before they pass it on, and at ss_cold they are slow. A crossing run at ss_cold with the transmitting die at 1.32 V shows how far apart the two instants are: sa_n passes VDD/2 about 393 ps after sense enable in the slowest zero, while reset passes VDD/2 at 590 ps, 4 ps after sense enable has fallen. Measured from the sense node, that bit keeps about 193 ps of late margin, and measured from the latch it has -4 ps.

Fix: the decision is now the instant where the expected latch input (set for a one, reset for a zero) rises through VDD/2 after sense enable rises in that bit. A bit without that edge has no figure, so the run prints no margins and its rows fail for a missing figure. The script also prints the slowest decision of each polarity from sense enable, and the worst N2 - N3 at the receiver's precharge release. On the same tt waveforms of lane_fast the late margin went from 559 ps to 500 ps and the release margin from 491 ps to 432 ps.

These runs were made with `signoff sim signoff/jelpadlink.toml lane_fast --samples 0` at tt and with `make crossings CASES=split_tx_high`, on the schematic.
