# Receiver output register setup: attempts

lane_rx registers q in a kit flip-flop (sg13g2_dfrbpq_1, reset tied off) clocked by rx_clk, which is ck through a sg13g2_buf_2. q is taken on the rx_clk rise that starts the next transmit phase. At every rate this is the first rising edge after the decision, because the decision must come before sense enable falls with ck, and q then holds until the next bit's sense enable. The row register_setup holds the setup of q to that edge at 0 ps or more at every corner, and the aim is 100 ps. setup_margin_ps is the time from q's last crossing of VDD/2 before the next bit's sense enable to rx_clk's rise through VDD/2, worst of 127 bits.

The figures come from `signoff sim signoff/jelpadlink.toml BENCH --corner C --samples 0` on 2026-12-23, with the extracted slice at the 2 um gap. Run times are wall-clock seconds of one ngspice thread on the shared machine.

| Attempt | Design | Bench and corner | Errors | Setup | Run time | Result |
|---|---|---|---|---|---|---|
| 1 | sg13g2_dfrbpq_1 on vdd_data, sg13g2_buf_2 on vdd_clock, kit inverters loading rx_data and rx_clk | lane_fast tt | 0 | 1452 ps | 273 s | Met |
| 1 | | lane_fast ss_cold | 0 | 1028 ps | 233 s | Met |
| 1 | | lane_fast ss_hot | 0 | 1102 ps | 259 s | Met |
| 1 | | lane_fast ff_hot | 0 | 1608 ps | 328 s | Met |
| 1 | | lane_slow tt | 0 | 9449 ps | 255 s | Met |
| 1 | | lane_1g tt | 0 | 458 ps | 189 s | Met |
| 1 | | lane_ripple ss_hot, 100 mVpp | 0 | 993 ps | 269 s | Met. The fixed strobe counted 1 error here. |
| 1 | | lane_ripple ss_cold, 100 mVpp | 25 | none | 289 s | Zeros that are not decided before sense enable falls, so the SR latch is never reset and no window figure is printed. The fixed strobe counted 30. |

At ss_cold the slowest q settles 1680 ps after the transmit rise, and the registering rx_clk rise comes at 2708 ps, 105 ps after ck. The flip-flop's output follows 265 ps after that edge. q next moves at least 330 ps after the edge in every run (ff_hot is the shortest), so hold is not at risk. With the register on the receiving die the energy bench reads 2.08 pJ a bit at tt (0.43 pJ in clock_rx's supply and 0.21 pJ in data_rx's), against 2.02 pJ before.
