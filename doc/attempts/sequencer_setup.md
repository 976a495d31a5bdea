# sequencer_setup: attempts

The row asks for no negative setup slack at the slow corner (1.08 V, 125 C) at 1 GHz with a 5% derate, on the routed sequencer with its extracted parasitics. Every figure below is from `make flow` (flow/run.sh) on 2026-12-23, which reads OpenSTA's worst path to each endpoint. The flow is deterministic here: the same RTL gave the same slack on every run.

| Attempt | RTL and flow | Worst setup slack | Worst endpoint | Taken |
|---|---|---|---|---|
| 1 | The first sequencer, with the count within a half decoded through half_end | -435.5 ps | warmup[2]/D | no |
| 2 | Retimed (R21): half_end_n and a one-hot step registered a cycle ahead, a split warm-up counter | -120.3 ps | gate_half/GATE | no |
| 3 | As 2, with each gating cell's enable straight from a register (half_on, warming) | -22.5 ps | half_end_n/D | yes |
| 3a | As 3, with the flow's setup margin raised from 20 to 100 ps | -26.0 ps | req/D | no |
| 3b | As 3, with the clock tree built with balanced levels (CTS_ARGS with -balance_levels) | -22.5 ps | half_end_n/D | no |
| 4 | As 3, with warming on the ungated clock, the run flags and slow_holds registered a cycle early | -190.3 ps | slow_holds/D | no |
| 5 | Rebuilt (R25): a five-state phase ring on clk, every other register on a gated output clock, one gate before each register, a ripple warm-up counter with generated clocks | -13.2 ps | gate_out/GATE | no |
| 5a | As 5, the gating cell's enable a NAND of ring_a_n and mode_slow in place of an OR with mode_fast | -0.3 ps | gate_out/GATE | no |
| 5b | As 5a, mode_slow for the enable from a copy of the mode register that drives nothing else | +60.7 ps | gate_out/GATE | no |
| 5c | As 5b, fclk, tx and d from kit registers of their own, each driving only its port, with copies for the logic (R26) | +20.1 ps | gate_out/GATE | no |
| 5d | For energy: the clock tree's buffers removed after CTS, the ring behind its own gating cell and stopped at 500 Mb/s, the mode pin's registers back on the output clock with a four-input multiplexer that decodes the bit boundary, d held by its own port register | +35.3 ps | mode/D | no |
| 5e | As 5d, started on the warm-up clock and d's copy restored, which 5d's d skew of 18 to 22 ps needed | +11.6 ps | mode/D | no |
| 5f | As 5e, the mode register's hold inputs for ring_b high tied to 1, which ring_b allows because it is high only at 100 Mb/s | +49.5 ps | meta/D | yes |

The kit's gating cell has its clock pin near the root of the tree, at about 0.27 ns of insertion delay at the slow corner, while the registers sit at about 0.70 ns. An enable from a register therefore has about 0.57 ns, less clock to output (0.33 ns) and the cell's setup (0.2 ns), which leaves no room for a gate. Attempt 3 removes those gates. The remaining paths, into half_end_n and req, have three gates after a clock to output of about 0.35 ns, against 0.95 ns less 0.19 ns of setup.

Attempt 4 shortened those paths but changed placement and the tree, and the new registers' own next-state logic became the worst paths. It also added four registers on the ungated clock, about 0.3 pJ a bit, which the energy row cannot spare.

Attempts 1 to 4 kept the registers of the earlier plan and moved logic between them. Attempt 5 rebuilds the sequencer so that clk reaches only three ring registers and two gating cells, and every register has at most one gate before it. The worst path is then the gating cell's enable: its clock pin sits about 0.3 ns earlier in the tree than the registers that launch the enable, and its setup is 0.2 ns. In 5c the output clock drives eleven registers, which slows its edge, and 20.1 ps were left. Attempts 5d to 5f trade registers for energy, and the worst path moves to the mode pin's registers, whose multiplexer takes 0.27 ns. In 5f hold is 124.2 ps at the fast corner and routing has no violation (`make flow`, 2026-12-24, commit 2194658), and the CI rehearsal of 2026-12-24 at 19984d7 read the same figures.

Before attempt 5 the row stood in signoff/pending at -22.5 ps.
