# Energy: the routed sequencer costs twice the synthesised one

The energy bench takes the sequencer as kit cells synthesised by Yosys, without a clock tree, port buffers or timing repair. With the stock flow's routed netlist in its place (8-cycle warm-up, `make build/rtl/sequencer_routed_cells.spice`), the energy bench at tt and 500 Mb/s read 2.77 pJ a bit in all, of which the sequencer took 1.48 pJ against 0.68 pJ synthesised (signoff sim of the energy bench on 2026-12-23, the lane's other blocks unchanged). At 100 Mb/s the routed sequencer took 7.87 pJ a bit.

Cause: the routed netlist adds about 15 clock buffers, two of them delay buffers that balance the ungated registers against those behind the gating cells, buffers on every port, and about 40 buffers from timing repair, among them a large buffer on fclk. The clock tree's active part runs at 1 GHz in every bit.

Tried: clock buffers of one size only (CTS_BUF_LIST of sg13g2_buf_2, then sg13g2_buf_1) read 2.77 and 2.65 pJ a bit.

Fix at the time: not made. The energy row was met on the synthesised netlist only, and the routed figure is listed in signoff/pending (energy_routed_sequencer). A fix needs fewer registers on the ungated clock, no balancing delay buffers (the gating cells' enables come from registers now, so the gated branches can run early), and no port buffers on fclk and tx.

## With the wiring, and on the ring sequencer

The energy bench now takes the routed netlist of an 8-cycle flow run, with each net's total capacitance from that run's SPEF as a capacitor to ground. On the sequencer of commit 56554b3 this copy holds 79 cells and 217.9 fF of wiring over 82 nets. The rows below are `signoff sim signoff/jelpadlink.toml energy --corner tt --samples 0` on 2026-12-24, on the extracted slice, the routed sequencer with its wiring and the other blocks' schematics.

| Sequencer | Bit rate | Sequencer (pJ a bit) | Lane (pJ a bit) | Lane power (mW) |
|---|---|---|---|---|
| commit 56554b3, 8-cycle flow run | 500 Mb/s | 1.614 | 3.002 | 1.501 |
| commit 56554b3, 8-cycle flow run | 100 Mb/s | 8.594 | 11.000 | 1.100 |
| ring sequencer of commit 6b91fd3, 256-cycle flow run with the tap moved | 500 Mb/s | 1.885 | 3.276 | 1.638 |
| ring sequencer of commit 6b91fd3, 256-cycle flow run with the tap moved | 100 Mb/s | 6.814 | 9.219 | 0.922 |

The 8-cycle flow run fails on the ring sequencer (doc/failures/energy-copy-dead-stages.md). For the last two rows, the timed 256-cycle netlist of `make flow` at fd68900, with main at 6b91fd3 merged (58 cells, 150.8 fF over 65 nets) was written out with warmup_sample's D moved from count[8] to count[3] by hand, which is what WARMUP_CYCLES=8 selects. That netlist is not built by the Makefile.

On the ring sequencer, clk drives three ring registers and two gating cells through eight sg13g2_buf_4 of the clock tree and a dummy load, and every one of them switches in every 1 GHz cycle at both bit rates. The sequencer draws 0.68 mW at 100 Mb/s and 0.94 mW at 500 Mb/s.

Fix, on the ring sequencer: flow/post_cts.tcl removes the tree's buffers after CTS, so that clk drives the three gating cells straight from the port, the ring sits behind its own gating cell and stops at 500 Mb/s, and no register is left on clk. The bench then read 2.307 pJ a bit at 500 Mb/s (sequencer 0.917 pJ) and 0.586 mW at 100 Mb/s (sequencer 0.345 mW), at commit 2194658 on 2026-12-24. Both are still over their limits, and the attempts are in doc/attempts/energy.md.
