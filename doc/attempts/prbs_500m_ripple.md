# prbs_500m_ripple: attempts

The row asks for zero errors at 500 Mb/s with a 100 mV peak-to-peak, 125 MHz square wave with 200 ps edges on the receiving supply, at ss_cold, ss_hot and ff_hot. The ripple's edges are placed in the sense window (benches/lane_ripple.sp). Figures are from the schematic, in the CI rehearsal of `signoff run signoff/jelpadlink.toml` on 2026-12-22.

| Attempt | Design | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 1 | Sense flip-flop input pair 4 um by 0.2 um in each half, tail 4 um (attempt 3 of doc/attempts/prbs_500m_ss_cold.md) | 12 errors, release margin -73 ps, sense margin 108 mV | 0 errors, release margin 106 ps | 0 errors, release margin 616 ps |

At ss_cold without ripple the same lane has 37 ps of release margin. The low half of the ripple slows the sense flip-flop's zero decision by about 110 ps, so the next attempt must make the decision faster, or start sense enable earlier, which the clock bench shows settling about 130 ps after N2 at ss_cold.
