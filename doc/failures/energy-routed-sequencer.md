# Energy: the routed sequencer costs twice the synthesised one

The energy bench takes the sequencer as kit cells synthesised by Yosys, without a clock tree, port buffers or timing repair. With the stock flow's routed netlist in its place (8-cycle warm-up, `make build/rtl/sequencer_routed_cells.spice`), the energy bench at tt and 500 Mb/s read 2.77 pJ a bit in all, of which the sequencer took 1.48 pJ against 0.68 pJ synthesised (signoff sim of the energy bench on 2026-12-23, the lane's other blocks unchanged). At 100 Mb/s the routed sequencer took 7.87 pJ a bit.

Cause: the routed netlist adds about 15 clock buffers, two of them delay buffers that balance the ungated registers against those behind the gating cells, buffers on every port, and about 40 buffers from timing repair, among them a large buffer on fclk. The clock tree's active part runs at 1 GHz in every bit.

Tried: clock buffers of one size only (CTS_BUF_LIST of sg13g2_buf_2, then sg13g2_buf_1) read 2.77 and 2.65 pJ a bit.

Fix: not made. The energy row is met on the synthesised netlist only, and the routed figure is listed in signoff/pending (energy_routed_sequencer). A fix needs fewer registers on the ungated clock, no balancing delay buffers (the gating cells' enables come from registers now, so the gated branches can run early), and no port buffers on fclk and tx.
