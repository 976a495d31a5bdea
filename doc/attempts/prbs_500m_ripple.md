# prbs_500m_ripple: attempts

The row asks for zero errors at 500 Mb/s with a 100 mV peak-to-peak, 125 MHz square wave with 200 ps edges on the receiving supply, at ss_cold, ss_hot and ff_hot. The ripple's edges are placed in the sense window (benches/lane_ripple.sp). Attempt 1 is from the schematic, in the CI rehearsal of `signoff run signoff/jelpadlink.toml` on 2026-12-22.

| Attempt | Design | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 1 | Sense flip-flop input pair 4 um by 0.2 um in each half, tail 4 um (attempt 3 of doc/attempts/prbs_500m_ss_cold.md) | 12 errors, release margin -73 ps, sense margin 108 mV | 0 errors, release margin 106 ps | 0 errors, release margin 616 ps |
| 2 | Sense flip-flop with a PMOS pair and assists, a zero decided with VDD/2 plus the step of gate drive (doc/attempts/sense_decision.md, attempt 5), schematic | 0 errors, release margin -35 ps | not run | not run |
| 3 | The same flip-flop, slice drawn and extracted (rows reordered) | 30 errors (34 at 200 mVpp) | 0 errors (21 at 200 mVpp) | 0 errors (0 at 200 mVpp) |
| 3a | As 3, with sense enable held for a half period | 32 errors | not run | not run |
| 3b | As 3, simulated with trapezoidal integration at reltol=3e-4 (CI rehearsal of 2026-12-23 at ffde6a6) | 30 errors (34 at 200 mVpp) | 1 error (22 at 200 mVpp) | 0 errors (0 at 200 mVpp) |

At ss_cold without ripple the same lane has 37 ps of release margin. The low half of the ripple slows the sense flip-flop's zero decision by about 110 ps, so the next attempt must make the decision faster, or start sense enable earlier, which the clock bench shows settling about 130 ps after N2 at ss_cold.

Attempts 2 and 3 are from `signoff sim signoff/jelpadlink.toml lane_ripple --corner C --samples 0` on 2026-12-23. The extracted slice's inner nodes carry 6 to 8 fF of wiring each, which slows a zero at ss_cold from 372 ps on the schematic to about 580 ps, so the low half of the ripple pushes the decision past sense enable. The row stays open with 30 errors at ss_cold as its best figure on the extracted slice, against 0 on the schematic. Row 3b shows ss_hot at the edge of the row, where a change of integration method alone moved it from 0 to 1 error. Its waveforms, read bit by bit, show the SR latch set or reset the right way in all 127 bits and q right 1.9 ns after every transmit rise. q passes its bridge threshold up to 1.78 ns after the rise, though, while the checker strobes it at a fixed count of bench-clock cycles, about 1.8 ns after the rise, so the one error is a late q, not a wrong decision. No printed margin covers q against the strobe yet (strobe_margin in signoff/pending).
