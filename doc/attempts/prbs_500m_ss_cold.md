# prbs_500m at ss_cold: attempts

The row asks for zero errors at 500 Mb/s with the 2 um gap at every corner. At ss_cold (1.08 V, -20 C) a zero is decided by the reference input device alone, with its gate at VDD/2 = 0.54 V, close to its threshold. Each attempt below is lane_fast at one corner from `signoff sim signoff/jelpadlink.toml lane_fast --corner C --samples 0`, on the schematic, on 2026-12-22.

| Attempt | Input pair (each half, two halves a side) | Tail | ss_cold | ss_hot | tt |
|---|---|---|---|---|---|
| 1 | 2 um by 0.2 um | 2 um | 63 errors; a zero decides about 560 ps after sense enable, after the transmitter has released N1 (release margin -81 ps) | 0 errors, release margin 139 ps | 0 errors, diff 179 mV |
| 2 | 4 um by 0.13 um | 2 um | 63 errors, no decision in bit 7 before sense enable fell | 63 errors; a zero decides about 460 ps after sense enable and the SR latch is not reset | 0 errors, diff 151 mV |
| 3 | 4 um by 0.2 um | 4 um | 0 errors, diff 109 mV, release margin 37 ps | 0 errors, diff 122 mV, release margin 189 ps | 0 errors, diff 144 mV |

Attempt 3 is kept. The wider pair carries twice the current at the same gate voltage, and its added gate capacitance costs about 20% of the signal, which the sense margin can afford.
