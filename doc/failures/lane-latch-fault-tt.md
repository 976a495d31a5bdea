# Bypassed transmit latch: no errors at tt

With phase_buf's data latch held transparent, lane_fast at tt still printed errors = 0, and diff_mv fell only from 186.1 to 177.5 mV. The gate margin became -151.5 ps, so the driver's data did change while the output gate was open.

The sequencer changes d as tx falls, so the undelayed bit reaches the driver about 120 ps after the end of the transmit phase, while the gate stays open for another 150 ps. At tt the receiver has already decided (0.64 to 0.72 ns after the transmit edge), and the wrong level on N1 is cleared by the following precharge. It could show as errors only at a corner where the decision comes later than that.

Fix: aim this fault at a row on lane_fast.gate_margin_ps (at least 0), which catches it at tt, rather than at prbs_500m_tt.
