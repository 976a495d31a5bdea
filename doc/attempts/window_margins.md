# Lane window margins: attempts

The target is every window margin of lane_fast (early, late, release and gate) at least 100 ps at every corner, at the 2 um gap, with the decision timed where the SR latch is set or reset. The rows early_margin, late_margin, release_margin and gate_margin hold each margin at 0 ps or more. Figures are from `signoff sim signoff/jelpadlink.toml lane_fast --corner C --samples 0` on 2026-12-23, worst bit of 127.

| Attempt | Design | Source | tt | ss_cold | ss_hot | ff_hot | Result |
|---|---|---|---|---|---|---|---|
| 1 | data_rx with the PMOS pair and assists (doc/attempts/sense_decision.md, attempt 6), clock_rx with its idle state | schematic | early 116, late 541, release 468, gate 164 | early 168, late 179, release 45, gate 264 | early 181, late 253, release 129, gate 261 | early 89, late 671, release 620, gate 115 | release misses at ss_cold, early at ff_hot |
| 2 | As 1, on the extracted slice after its rows were reordered, with the dummy resized to the extracted N2 | extracted slice | early 123, late 500, release 407, gate 170 | early 178, late 6, release -158, gate 273 | early 192, late 160, release 4, gate 270 | early 94, late 656, release 590, gate 119 | The slice's wiring (6 to 8 fF on each inner node) slows a zero to 590 ps at ss_cold. Kept, as the best figures. |
| 3 | As 2 with the 12.5 fF dummy, and sense enable following the delay line on both edges, so it stays high for a half period | extracted slice | | early 193, late 439, release -132, gate 273 | | | Late met, but the precharge shrinks to about 470 ps at ss_cold, N2 minus N3 at the release grows to 16.8 mV, and the ripple bench gives 32 errors at ss_cold. Dropped. |
