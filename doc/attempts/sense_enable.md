# Sense enable placement: attempts

The target is sense enable (sae through VDD/2) about 100 ps after N2 reaches 90% of its step at every corner, with a delay that follows the supply less than the six-stage line, the sense margin at least 80 mV at both split supplies, and the early margin at least 100 ps, including the transmitting die at 1.32 V against a receiving die at 1.08 V. The kept design is still the six-stage line. None of the attempts below is in the circuit.

## Where N2 settles

These times come from copies of the lane_fast decks that `signoff sim signoff/jelpadlink.toml lane_fast --samples 0` wrote on 2026-12-23, run in plain ngspice for 300 ns (17 bits after the warm-up) with sae held low, so that N2 settles without the sense flip-flop's kickback. Each is the median bit, extracted slice, clock_rx schematic. The six-stage line's figures are from the full lane_fast runs at the same corners.

| Case | N2 at 90%, from the gate opening | sae from the gate opening, six stages | sae after N2 at 90% | Early margin | Sense margin |
|---|---|---|---|---|---|
| tt | 99 ps | 203 ps | 104 ps | 123 ps | 95.6 mV |
| ss_cold | 147 ps | 295 ps | 148 ps | 179 ps | 89.7 mV |
| ss_hot | 167 ps | 312 ps | 145 ps | 193 ps | 87.4 mV |
| ff_hot | 91 ps | 157 ps | 66 ps | 94 ps | 104.2 mV |
| ff_hot, transmitter at 1.08 V | 113 ps | 95 ps | -18 ps | 156 ps | 59.1 mV |
| ss_cold, transmitter at 1.32 V | 93 ps | 407 ps | 314 ps | 67 ps | 119.1 mV |

With sae held low, N2 minus N3 at ff_hot with the transmitter at 1.08 V reaches 80 mV only about 150 ps after the gate opens and settles at 84 mV, because the transmitting supply sets N2's step and the floating tail lifts N3 by about a fifth of it. sae must therefore come at least about 160 ps after the gate opens in that case, while the receiving die is the same as at ff_hot, where 100 ps after N2 settles would be 190 ps. The receiver sees the transmitting supply only through its clock edge, which arrives 66 ps later with the transmitter at 1.08 V.

## Attempts

Each attempt changed clock_rx only, in copies of the lane_fast decks run for 300 ns as above (9 bits measured), at ss_cold with the transmitter at 1.32 V and at ff_hot with the transmitter at 1.08 V. Figures are from ck_raw's rise to 10% of sae (the instant of the sense margin), the early margin and the sense margin. The six-stage line gives 481 ps (ss_cold rx) and 249 ps (ff_hot rx).

| Attempt | Design | ss_cold rx, tx 1.32 V | ff_hot rx, tx 1.08 V | Result |
|---|---|---|---|---|
| 1 | Capacitor discharged by an NMOS gated by the clock pad, so that its current follows the pad's high level and with it the transmitting supply | 491 ps, early 177 ps (at ss_cold) | 280 ps, 71.3 mV | Follows the transmitter by only 24 ps, and the corners as much as the six stages. Dropped. |
| 2 | rppd resistor into a gate capacitor from ck_raw, an inverter on it, and a PMOS pull-down on pc from the amplifier | 853 ps, early 70 ps | 514 ps, 82.6 mV | The RC alone moves 1.16 times between the corners, but the inverter trips late at ss_cold, where both devices are near threshold at VDD/2 on a slow ramp. The PMOS pull-down did not move pc. |
| 3 | As 2 with a shorter resistor, the amplifier at 3 um by 6 um, ck_raw's inverter at 1.5 um by 6 um and pc's pull-down at 5 um | 501 ps, early 81 ps | 296 ps, 75.6 mV | Ratio 1.69. |
| 4 | As 3 with a stronger inverter, positive feedback onto the RC node, and three inverters | 639 to 803 ps, early 97 to 98 ps | 367 to 447 ps, 82.7 to 84.1 mV | The threshold at ss_cold stays late. |
| 5 | As 3 with a pseudo-NMOS detector (a 4 um NMOS on the RC node against a PMOS load on only in the transmit phase), which trips near the NMOS threshold, lowest at the fast corner | 508 ps, early 98 ps | 420 ps, 84.0 mV | Ratio 1.21, the split sense margin met |
| 6 | As 5 with a shorter resistor, alive moved from sae's stack into the timer, ck_raw's inverter at 1 um by 7 um and pc's pull-down at 8 um | full lane_fast: early 102.2 ps, sae 414 to 420 ps after the gate opens, 116.2 mV | full lane_fast (one step earlier, ck_raw's NMOS at 1.5 um): 82.8 mV, sae 239 to 241 ps after the gate opens, early 173.6 ps, no error | lane_fast at ss_cold gave 16 errors: the receiver went idle from 31 to 337 ns and sent no sae in the first 36 bits. Put back. |

Attempt 6's ss_cold run is `signoff sim signoff/jelpadlink.toml lane_fast --corner ss_cold --samples 0 --at cgap=7e-15` on 2026-12-23, extracted slice. Its steady bits read an early margin of 217 ps, sae 302 ps after the gate opens (155 ps after N2 at 90%) and 88.2 mV. The likely cause of the drop-out is that the larger amplifier's Miller capacitance takes swing off the clock pad, so that the idle monitor's Schmitt trigger, on the same pad, no longer sees the clock at ss_cold with a 1.08 V transmitter. This was not checked. The clock bench at ss_cold (attempt 6 one step earlier) gave 88.3 deg of phase margin and 53 ns of start-up, and at tt 117 deg, and does not show the drop-out.

The detector of attempt 5 draws current only from ck's rise until the RC node passes its threshold, and nothing while idle. The larger amplifier draws about half as much again as the present one at its trip point, which was not measured at tt.
