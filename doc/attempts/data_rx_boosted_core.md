# Data receiver: boosted sense core, attempts

The drawn slice decided a one in 401 ps and a zero in 590 ps at ss_cold in lane_fast, which left the release margin at -159 ps. The target is a decision of either polarity in at most about 300 ps at ss_cold on the extracted slice, with the sensed difference at least 80 mV, offset sigma at most 10 mV and the precharge residual under 3 mV. The input devices' gates sit at VDD/2, where sg13_lv_nmos (L = 0.2 um, ss, -20 C) gives 6.7 uA/um against 22.6 uA/um at 0.64 V. The kept design therefore takes the tail's source below VSS at sense enable, which raises every deciding device's gate drive by the same amount.

## How the figures were made

Slice figures come from `signoff sim signoff/data_rx.toml slice --corner C --samples 0`, with `--schematic` where the table says schematic, run on 2026-12-23. Each cell gives the worst one / worst zero decision in ps, then the sensed difference in mV, the precharge residual in mV and the lowest level of the boosted node in V. Every run had 0 errors. Lane figures come from `signoff sim signoff/jelpadlink.toml lane_fast --corner C --samples 0` on the extracted slice, on the same day.

## Sense core

| Attempt | Design | Source | ss_cold | tt | ff_hot | ss_hot | Result |
|---|---|---|---|---|---|---|---|
| 0 | The previous core: NMOS StrongARM, PMOS pair charging two assists | schematic | 230 / 350, 136.8, 4.8 | | | | Reference |
| 1 | As 0, plus a 40 fF cap_cmim (5.15 um square) from sae_b to the tail's source, a 1 um NMOS holding that node at VSS while sae is low, and sae_b's inverter at 4 um NMOS and 2 um PMOS | schematic | 140 / 147, 135.7, 5.1, -0.34 | | 74 / 74, 159.4, 3.0, -0.26 | | Fast, but the MIM lies under the pad with a plate that swings at sense enable |
| 2 | As 1 with the PMOS pair, its tail and the assists removed (a plain StrongARM) | schematic | 125 / 134, 188.4, 7.8, -0.42 | 86 / 92, 209.9, 5.8, -0.37 | 65 / 69, 229.1, 3.9, -0.34 | | At ff_hot, sae's 1.32 V less the lowest boost of -0.34 V is 1.66 V, beyond the model's 1.6 V limit for the tail's gate |
| 3 | As 2 with the MIM at 4.4 um and 3.9 um square | schematic | 131 / 142, 187.9, 7.6, -0.34 and 138 / 154, 187.8, 7.4, -0.30 | | 69 / 75, -0.27 and 74 / 83, -0.22 | | Within the limit at 3.9 um, still a MIM under the pad. Not drawn, so its extracted coupling to the pad was not read |
| 4 | As 3 at 3.9 um, with the N2-N3 equaliser at 3 um | schematic | 140 / 154, 161.9, 7.5, -0.29 | 97 / 107, 174.9, 6.0, -0.25 | | | The residual did not move, so it is not the equaliser's strength. Dropped |
| 5 | As 2 with an NMOS capacitor in the core (gate on sae_b, source and drain on the boosted node) in place of the MIM: 4 um by 0.8 um, 4 um by 0.6 um and 4 um by 0.5 um | schematic | 132 / 145, -0.34; 144 / 163, -0.30; 158 / 187, 187.9, 7.1, -0.27 | 4 by 0.5: 100 / 112, 210.2, 5.8, -0.25 | 66 / 71, -0.34; 69 / 75, -0.28; 72 / 80, 229.3, 3.9, -0.24 | 4 by 0.5: 165 / 190, 191.3, 6.4, -0.22 | Flat over the corners, and it does not face the pad |
| 6 | Attempt 5 at 4 um by 0.5 um, drawn in the existing rows | extracted | 285 / 383, 121.8, 1.4, -0.21 | 161 / 185, 136.0, 0.6, -0.18 | | | The wiring on tail and boost halves the boost |
| 7 | As 6 with the capacitor at 4 um by 0.7 um and 4 um by 0.9 um | extracted | 216 / 246, 121.0, 1.7, -0.26 and 190 / 207, 120.5, 2.0, -0.30 | | 95 / 101, 149.0, 0.3, -0.23 and 89 / 94, 148.9, 0.3, -0.28 | | 0.7 um kept first, sized on sae's high level less the lowest boost |
| 8 | Attempt 7 at 0.7 um with the dummy at 2.45 um square, from `signoff run signoff/data_rx.toml` (SIGNOFF PASS) | extracted | 216 / 244, 121.3, 1.7, -0.26 | 133 / 142, 136.4, 0.8, -0.24 | 95 / 100, 149.8, 0.5, -0.23 | 226 / 247, 122.6, 1.1, -0.21 | Largest tail gate to source 1.40 V at ff_hot, measured |
| 9 | As 8 with the capacitor at 1.0 um | extracted | 184 / 198, 120.7, 2.2, -0.31 | | 88 / 92, 149.8, 0.5, -0.30 | | Tail gate to source 1.51 V at ff_hot, 7 ps gained over 0.9 um. Dropped |
| 10 | As 8 with the capacitor at 0.9 um, from `signoff run signoff/data_rx.toml` (SIGNOFF PASS) | extracted | 191 / 207, 120.9, 2.1, -0.30 | 123 / 130, 136.3, 0.8, -0.28 | 90 / 94, 149.8, 0.5, -0.28 | 201 / 215, 122.5, 1.1, -0.25 | Kept. Tail gate to source 1.47 V at ff_hot, C_N2 minus C_N3 -0.05 fF at tt |

The residual of the schematic runs is the same in every bit and of both polarities. It is the bench's pc inverter overshooting to 1.17 V at the start of its fall while the schematic's C_N3 is 2.5 fF above its C_N2, so it carries no previous bit. It falls to 2.1 mV or less once the extracted N2 and the dummy agree.

The boost is limited by the tail's gate to source voltage at ff_hot. Attempts 2 to 7 were sized on sae's high level minus the lowest boost, which overstates it. From attempt 8 the slice bench measures the largest v(sae) - v(boost) directly, and it is lower because boost recovers before sae is fully up. With the kept 0.9 um capacitor it is 1.47 V at ff_hot, 1.36 V at tt, 1.27 V at ss_cold and 1.23 V at ss_hot.

The hold device and the capacitor draw no static current, and the PMOS tail that conducted from the precharge release is gone, so the core adds no static current at tt.

## Lane on the extracted slice

| Run | Design | Errors | Sensed difference | One / zero decision | Release margin | Late margin | Early margin | Residual |
|---|---|---|---|---|---|---|---|---|
| lane_fast, ss_cold, 2 um gap | attempt 10, kept | 0 | 109.6 mV | 210 / 224 ps | 195.6 ps | 371.5 ps | 185.4 ps | 10.2 mV |
| lane_fast, ss_cold, 1 um gap | attempt 10, kept | 0 | 172.9 mV | 196 / 218 ps | 217.3 ps | 372.6 ps | 201.3 ps | 19.7 mV |
| lane_fast, ss_hot, 2 um gap | attempt 10, kept | 0 | 109.8 mV | 218 / 230 ps | 170.1 ps | 338.5 ps | 200.0 ps | 6.5 mV |
| lane_fast, ss_hot, 1 um gap | attempt 10, kept | 0 | 174.2 mV | 203 / 223 ps | 186.6 ps | 340.8 ps | 209.6 ps | 12.8 mV |
| lane_fast, ff_hot, 2 um gap | attempt 10, kept | 0 | 138.4 mV | 94 / 98 ps | 612.1 ps | 684.4 ps | 98.3 ps | 2.5 mV |
| lane_fast, ff_hot, 1 um gap | attempt 10, kept | 0 | 217.1 mV | 88 / 96 ps | 615.8 ps | 686.6 ps | 100.2 ps | 5.9 mV |
| lane_ripple, ss_cold, 100 mVpp | attempt 10, kept | 0 | 106.0 mV | 241 / 254 ps | 87.3 ps | 316.9 ps | 175.5 ps | 11.0 mV |
| lane_ripple, ss_cold, 200 mVpp | attempt 10, kept | 12 | 99.5 mV | 283 / 291 ps | -54.9 ps | 249.9 ps | 162.0 ps | 6.2 mV |
| lane_ripple, ss_cold, 100 mVpp | attempt 8 | 0 | 106.3 mV | 278 / 298 ps | 42.7 ps | 272.4 ps | 175.5 ps | 10.9 mV |
| lane_ripple, ss_cold, 200 mVpp | attempt 8 | 12 | 99.6 mV | 339 / 348 ps | -109.2 ps | 196.7 ps | 162.1 ps | 6.2 mV |
| lane_fast, ss_cold, 2 um gap | attempt 8 | 0 | 110.0 mV | 236 / 260 ps | 160.0 ps | 335.9 ps | 185.4 ps | 10.3 mV |
| lane_fast, ss_cold, 1 um gap | attempt 8 | 0 | 173.8 mV | 214 / 247 ps | 188.3 ps | 343.3 ps | 201.3 ps | 19.8 mV |
| lane_fast, ss_hot, 2 um gap | attempt 8 | 0 | 109.9 mV | 244 / 260 ps | 140.6 ps | 308.8 ps | 200.0 ps | 6.6 mV |
| lane_fast, ss_hot, 1 um gap | attempt 8 | 0 | 174.7 mV | 221 / 247 ps | 162.7 ps | 316.7 ps | 209.6 ps | 12.9 mV |
| lane_fast, tt, 2 um gap | attempt 8 | 0 | 122.9 mV | 143 / 150 ps | 468.9 ps | 569.6 ps | 127.8 ps | 3.9 mV |
| lane_fast, tt, 1 um gap | attempt 8 | 0 | 194.2 mV | 131 / 144 ps | 479.2 ps | 574.4 ps | 132.4 ps | 9.7 mV |
| lane_fast, ff_hot, 2 um gap | attempt 8 | 0 | 138.4 mV | 99 / 104 ps | 606.7 ps | 678.7 ps | 98.5 ps | 2.5 mV |
| lane_fast, ff_hot, 1 um gap | attempt 8 | 0 | 217.1 mV | 92 / 101 ps | 610.9 ps | 681.5 ps | 100.1 ps | 5.9 mV |
| lane_fast, ss_cold, 2 um gap | attempt 8, with the N2-N3 equaliser at 2 um | 0 | 102.7 mV | 248 / 271 ps | 148.8 ps | 325.3 ps | 184.4 ps | 6.9 mV |

The previous core gave 401 / 590 ps and a release margin of -159 ps at ss_cold in the same bench, and 30 errors with 100 mVpp of ripple and 34 with 200 mVpp at ss_cold in the CI rehearsal. With 100 mVpp the release margin is still under the 100 ps aimed at, and the 200 mVpp case, a stretch row, still fails.

The boost also takes the branch nodes below VSS, so the losing sense node dips to about -0.1 V at ss_cold before the reset, with its junctions 0.1 V forward.

The lane's residual at ss_cold is +7 to +10 mV in every data bit, whatever the bits before and after it, so it is a shift of N3 against N2, not a memory of the previous bit. It forms in the 100 ps before pc falls, while pc overshoots to 1.16 V at the start of its fall: N2 rises by about 20 mV and N3 by about 6 mV. The wider equaliser cut it to 6.9 mV but cost 7 mV of sensed difference and 11 ps, so it was not kept. Its source on the transmitting side or in the clock receiver's edge was not found, and the 3 mV aim is not met at ss_cold.

offset_sigma from `signoff sim signoff/jelpadlink.toml offset --corner tt` (30 samples, extracted slice, 2026-12-23) is 7.45 mV on attempt 8's slice and 7.78 mV on the kept slice (attempt 10).

## Layout

The core is drawn in the existing script's rows (attempts 8 and 10). A rewrite that places the core by hand, with the pairs' drains and the latch joined on Metal1 and Metal2 inside the core, was not started, so the aims of at most about 7 fF on the pad's net and 3 fF on each inner node are not met. The figures above are the drawn slice's, with 13.1 fF on the pad's net and 5.2 to 7.9 fF on the inner nodes.

## Bits read in the CI rehearsal

In the CI rehearsal at 8f1bedf, bits 40 to 47 were read from the run folders at the two slowest cases: lane_fast at ss_hot and lane_ripple at ss_cold with 100 mVpp. Both polarities are included. Every one set the latch 186 to 236 ps after sense enable, and every zero reset it 198 to 252 ps after. q held the bit at the next sense enable, and rx_data carried it after the registering rx_clk edge. N2 minus N3 at sense enable was +110 to +116 mV for a one and -136 to -141 mV for a zero. The difference between the two is the precharge residual's shift of N3 against N2, which takes from the ones' margin. In the 200 mVpp stretch case at ss_cold (7 errors), the lane measure stops at bit 45, where the latch was never reset, and prints no margin. At ss_hot (2 errors) it prints a release margin of -57 ps. So no case with errors reports a positive margin.
