# Sense flip-flop decision: attempts

The targets are, at every corner, the worst zero decision within 1.5 times the worst one decision, every window margin of the lane at least 100 ps, and N2 minus N3 under 3 mV when the precharge is released. A decision is timed from sense enable rising through VDD/2 to the SR latch's set or reset input rising through VDD/2. The first-cut NMOS StrongARM decided a one in 95 ps and a zero in 207 ps at tt, and in 164 against 550 ps at ss_cold, because a zero is decided by the reference device alone with its gate at VDD/2.

Each attempt below was run on the schematic with the slice bench (benches/slice.sp, 16 bits at 500 Mb/s, the first two bits left out) through `signoff sim signoff/jelpadlink.toml slice --corner C --samples 0` on 2026-12-23. Figures are worst one / worst zero decision in ps, the sensed difference at 10% of sense enable in mV, and the precharge residual in mV, at tt, ss_cold and ff_hot.

| Attempt | Design | tt | ss_cold | ff_hot | Result |
|---|---|---|---|---|---|
| 1 | Complementary StrongARM with both pairs stacked on one latch (NMOS pair under the cross-coupled NMOS, PMOS pair over the cross-coupled PMOS), sense nodes equalised at mid-rail | 321 / 289 | ones not decided within sense enable, 8 errors in 14 bits | 181 / 169 | The latch is starved at both ends by pairs whose gates sit at VDD/2. Dropped. |
| 2 | Two flip-flops, the NMOS one setting the latch and a PMOS one (sense nodes reset low) resetting it, PMOS tail on sae_b | 154 / 255 | 332 / 516 | 94 / 161 | The PMOS flip-flop waits for sae_b and its weak PMOS latch. Dropped. |
| 3 | NMOS StrongARM, plus a PMOS pair on N2 and N3 that charges the gates of two assist devices cross-connected on the NMOS branches | 121 / 173 | 237 / 392 | 82 / 103 | Ratio 1.65 at ss_cold. The PMOS tail still waits for sae_b. |
| 4 | As 3, with the PMOS tail switched by pc, so the pair conducts from the precharge release into its held outputs | 127 / 140 | 255 / 338 | 84 / 80 | Ratio met, but C_N2 grew to 29 to 31 fF and the residual reached 7.9 mV at ss_cold |
| 5 | As 4, with the assists acting on the sense nodes through devices gated by the other sense node, a stronger sense-node reset, branch equalisers, and a PMOS pair of 1.5 um halves | 130 / 165, 140 mV, 2.2 mV | 262 / 386, 128 mV, 2.9 mV | 87 / 96, 151 mV, 1.1 mV | Ratio 1.27, 1.47 and 1.10, and 226 / 297 at ss_hot, but offset_sigma 9.3 mV (30 samples, offset bench at tt) against 7.0 mV before, because the NMOS pair had halved. |
| 6 | As 5, with the NMOS pair at 3 um halves (1.2 um2 a side), the PMOS pair at 2 um halves (0.8 um2 a side), 1.5 um assists and 1.5 um precharge switches | 130 / 156, 124 mV, 1.8 mV | 254 / 372, 113 mV, 2.7 mV | 88 / 92, 133 mV, 1.0 mV | Ratio 1.20, 1.46 and 1.05, and 221 / 278 at ss_hot. offset_sigma 8.3 mV with 2 um switches. Kept. |

The residual in attempt 5 is read as N2 minus N3 when pc falls through 90% of VDD. Read at the middle of pc's fall it is 5 to 7 mV at ss_cold, but that figure is the switches' charge injection through a far plate that is not held firmly during the edge, and N2 minus N3 returns to under 0.5 mV once pc is low, so it says nothing of the previous bit.

## Precharge residual

N2 minus N3 when pc starts to fall must stay under 3 mV in every bit at every corner. Figures are the worst of 127 bits in lane_fast at the 2 um gap unless said otherwise.

| Attempt | Design | Source | tt | ss_cold | ss_hot | ff_hot | Result |
|---|---|---|---|---|---|---|---|
| 1 | Attempt 6 above: branch equalisers, a 1 um N2-N3 equaliser, 1.5 um switches | schematic | 2.6 | 6.3 | 4.0 | 2.2 | The transmitter returns N1 to VDD/2 about 100 ps after the receiver's precharge is back, and the switches, with VDD/2 of gate drive, are still absorbing that charge at the next release (doc/failures/data_rx-precharge-residual.md) |
| 2 | A PMOS N2-N3 equaliser of 4 to 6 um with its well at vhalf | schematic, the slice driven by the real transmitter at ss_cold | | 3.0 to 4.0 | | | Sense margin 10 mV lower and a zero 1.63 times as slow as a one at ss_cold. Dropped. |
| 3 | The transmitter's precharge at 3 um NMOS and 4 um PMOS with its well at vhalf, and the receiver's precharge held until N1 is back | same bench, receiver phases from sources | | 2.2 to 2.8 | | | Met in that bench. In the lane the receiver's precharge can only come back later through sense enable, which shortened the precharge and gave 16.8 mV with sense enable held for a half period and 11.2 mV with it falling two stages after ck. The transmitter's precharge was kept and the receiver's timing was not changed. |
| 4 | Attempt 3's transmitter, the slice drawn and extracted, the dummy resized to the extracted N2 | extracted slice | 4.3 | 9.2 | 6.2 | 3.0 | Best figure on the extracted slice. The target stays open in signoff/pending. |
