# Clock-stop bench counted the receiver's response to the last clock edge

With the output register on lane_rx, lane_reset_edges read 1 at ss_cold. The counted edge was ck falling 1008 ps after the forwarded clock's last edge before the reset. That edge is the receiver's own response to a real pad edge, not a stray one, and it comes late because the clock pad is still recentring after the clock stop 15 ns earlier. Without the register it came at 996 ps, so the bench had met the row by 4 ps; the register's clock buffer adds about 12 ps of load on ck.

Cause: lane_idle_measure.py left only the first 1 ns after the last pad edge out of the edge counts, while ck follows a pad edge by 0.6 ns at ss_cold in steady running and by up to 1.0 ns in the first bits after a stop.

Fix: the first 1.5 ns after the last pad edge is left out of every stop's edge count. This moves where the row counts edges, so it is written down here. An edge later than that still counts, and tests/test_lane_idle_measure.py holds both sides (a response at 1.2 ns is not counted, one at 1.8 ns is). The idle levels are still read in the last 1 ns of each stop.
