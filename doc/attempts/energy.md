# energy and power_100m: attempts

The energy row asks for at most 2.2 pJ a bit at 500 Mb/s at tt, and the project row power_100m for at most 0.4 mW at 100 Mb/s at tt, both from the energy bench with the sequencer as the stock flow's routed netlist and each net's extracted capacitance. The lane's other blocks take 1.39 pJ a bit at 500 Mb/s and 0.24 mW at 100 Mb/s in every attempt below, so the sequencer must come to about 0.81 pJ a bit (0.41 mW) at 500 Mb/s and about 0.16 mW at 100 Mb/s.

| Attempt | Sequencer | 500 Mb/s, lane (sequencer) | 100 Mb/s, lane (sequencer) | Run |
|---|---|---|---|---|
| 1 | The retimed sequencer of commit 56554b3, routed with 15 clock buffers and port buffers | 3.002 pJ (1.614 pJ) | 1.100 mW (0.859 mW) | energy bench, 2026-12-24, routed 8-cycle copy |
| 2 | The phase ring on clk, the other registers behind one gating cell, the flow's clock tree of eight sg13g2_buf_4 and a dummy load (commit 6b91fd3) | 3.276 pJ (1.885 pJ) | 0.922 mW (0.681 mW) | energy bench, 2026-12-24, the timed netlist with its tap moved by hand |
| 3 | The tree removed after CTS, the ring behind its own gating cell and stopped at 500 Mb/s, the bit-end register replaced by a four-input multiplexer, started on the warm-up clock (commit 71472a4) | 2.316 pJ (0.926 pJ) | 0.587 mW (0.347 mW) | energy bench, 2026-12-24, routed 8-cycle copy |
| 3a | As 3, with the mode register's hold inputs tied (commit 2194658) | 2.307 pJ (0.917 pJ) | 0.586 mW (0.345 mW) | energy bench, 2026-12-24, routed 8-cycle copy |

Between attempts 2 and 3 a deck outside the project's benches, which is not in the repository, powered each cell of the routed 8-cycle copy from its own source for 40 ns at tt. It showed each sg13g2_buf_4 of the clock tree drawing 40 to 50 uW at 1 GHz, 351 uW in all at 100 Mb/s, and, after the tree was gone, the output gating cell 77 uW and each register whose output toggles every cycle 45 to 67 uW at 500 Mb/s, against about 20 uW for a register that only sees the clock.

At 500 Mb/s the sequencer's floor with this architecture is about 0.85 pJ a bit. Four registers toggle in every cycle (fclk, its logic copy, tx and req), four more see the clock (d, its copy and the mode pin's two registers), and the output gating cell is always on. Leaving fclk's copy out would break R26, and leaving d's copy out puts d 18 to 22 ps behind fclk. Clocking the output registers from clk without a gating cell saves the cell's own 27 fJ a cycle, but runs every one of them in every cycle at 100 Mb/s, against the plan's low-power mode. The remaining lever is in the other blocks, where clock_rx's amplifier was widened from 2 um by 4 um to 3 um by 6 um for an earlier precharge release (R23) and now draws about 25 uA more at its trip point, about 0.06 pJ a bit. It was not changed here, because the early margin at ff_hot has 15 ps over its aim.

At 100 Mb/s the static currents of clock_rx and the two generators take about 0.2 mW, and the sequencer's five-state ring with its gating cell about 0.15 mW, so the 0.4 mW aim is out of reach without a lower static current in clock_rx.

Both rows stay in signoff/pending with their best figures.
