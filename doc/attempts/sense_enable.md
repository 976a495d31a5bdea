# Sense enable placement: attempts

The target is sense enable (sae through VDD/2) about 100 ps after N2 reaches 90% of its step at every corner, with a delay that follows the supply less than the six-stage line, the sense margin at least 80 mV at both split supplies, and the early margin at least 100 ps, including the transmitting die at 1.32 V against a receiving die at 1.08 V. The kept design is attempt 8, a poly-resistor timer with a threshold detector. Attempts 1 to 7 are not in the circuit.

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
| 7 | As 6 with the idle monitor's Schmitt trigger NMOS pair at 0.5 um and its upper feedback device at 0.6 um (doc/failures/clock_rx-timer-idle-dropout.md) | full lane_fast: early 105.0 ps, sae 424 to 430 ps after the gate opens, 140.8 mV, no error | full lane_fast: 113.9 mV, sae 244 to 246 ps after the gate opens, early 177.2 ps, no error | No error at any corner, but sae came 22 ps later than the six stages at ss_hot and the release margin fell to 159.8 ps there. |
| 8 | As 7 with the resistor at 12 um in place of 14 um | full lane_fast: early 105.0 ps, sae 403 to 409 ps after the gate opens, 140.8 mV, no error | full lane_fast: 113.0 mV, sae 209 to 211 ps after the gate opens, early 177.1 ps, no error | Kept. Both split targets met, no error at any corner. |

Attempt 6's ss_cold run is `signoff sim signoff/jelpadlink.toml lane_fast --corner ss_cold --samples 0 --at cgap=7e-15` on 2026-12-23, extracted slice. Its steady bits read an early margin of 217 ps, sae 302 ps after the gate opens (155 ps after N2 at 90%) and 88.2 mV. The same run of the netlist of attempt 6 again on 2026-12-23, on the slice as it now stands, gave 35 errors and no sae in bit 0. The clock bench at ss_cold (attempt 6 one step earlier) gave 88.3 deg of phase margin and 53 ns of start-up, and at tt 117 deg, and does not show the drop-out.

The drop-out came from the idle monitor, which barely sees the pad's low half at ss_cold and does not see it at all until the pad's bias has settled after start-up. The six-stage receiver has the same fault, hidden by the warm-up. The cause and its fix are in doc/failures/clock_rx-timer-idle-dropout.md. Attempt 7 takes attempt 6 as it was committed (the amplifier at 3 um by 6 um, ck_raw's inverter at 1 um by 7 um, pc's pull-down at 8 um, the resistor at 14 um) and adds the monitor's fix. Attempt 8 then shortens the resistor, because attempt 7 put sae later than the six stages at ss_hot.

## Attempt 8 at every case

These are full lane_fast runs (`signoff sim signoff/jelpadlink.toml lane_fast --corner C --samples 0 --at cgap=7e-15`, with `--at vddtx=V` for the splits) on 2026-12-23, extracted slice, clock_rx schematic, worst bit of 127. sae after N2 at 90% subtracts the settling times of the first table, which were taken with the six-stage receiver.

| Case | Errors | Sense margin | Early | Late | Release | Gate | sae after the gate opens | sae after N2 at 90% |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 125.1 mV | 149.8 ps | 585.9 ps | 423.4 ps | 169.7 ps | 267 to 269 ps | 168 to 170 ps |
| ss_cold | 0 | 107.7 mV | 220.1 ps | 483.0 ps | 210.8 ps | 272.5 ps | 286 to 295 ps | 139 to 148 ps |
| ss_hot | 0 | 109.2 mV | 234.3 ps | 453.4 ps | 187.5 ps | 270.5 ps | 305 to 309 ps | 138 to 142 ps |
| ff_hot | 0 | 140.4 mV | 114.6 ps | 620.8 ps | 501.7 ps | 119.0 ps | 272 to 274 ps | 181 to 183 ps |
| ff_hot, transmitter at 1.08 V | 0 | 113.0 mV | 177.1 ps | 612.3 ps | 511.7 ps | 167.2 ps | 209 to 211 ps | 96 to 98 ps |
| ss_cold, transmitter at 1.32 V | 0 | 140.8 mV | 105.0 ps | 497.8 ps | 204.8 ps | 165.5 ps | 403 to 409 ps | 310 to 316 ps |

The sense margin at the low split (80 mV) and the early margin with the transmitting die at 1.32 V (100 ps) are met. sae now sits 96 to 183 ps after N2 at 90% over the four corners and the low split, against -18 to 148 ps for the six stages. It still follows the receiving die, so with the transmitting die at 1.32 V it comes 310 ps after N2, as before. It is later than the aimed 100 ps at tt and ff_hot, where the late and release margins are widest. The precharge residual grew with the faster pc fall, to 13.8 mV at ss_cold, 8.7 mV at ss_hot, 6.4 mV at tt and 3.9 mV at ff_hot.

With 100 mVpp of ripple (lane_ripple at ss_cold, same date) there was no error, the sense margin was 104.9 mV and the release margin 112.9 ps. sae moved from 243 to 363 ps after the gate opens from bit to bit, 120 ps against the six stages' 140 ps. At ss_hot and ff_hot with the same ripple there was no error either, with sense margins of 105.5 and 136.2 mV and release margins of 110.0 and 480.4 ps. The clock bench at ss_cold gave 100.5 deg of phase margin, 58.2 ns of start-up and 154.2 uA of clocked current. lane_idle gave no error and no edge through either stop or the reset, with a timeout of 26.6 ns at ss_cold and 12.0 ns at ff_hot. clock_stop with 100 mVpp of ripple gave no edge after either stop at ss_cold and ff_hot, a timeout of 26.4 ns and 12.9 ns and levels within 4.7% and 3.8% of the supply.

Attempt 7 (the resistor at 14 um) gave in the same runs, in the order of the table: sense margins of 125.3, 108.4, 110.2, 140.1, 113.9 and 140.8 mV, early margins of 149.8, 220.2, 234.5, 114.7, 177.2 and 105.0 ps, release margins of 392.0, 190.2, 159.8, 467.0, 477.0 and 183.3 ps, and no error. Its clock bench at ss_cold gave 100.5 deg and 58.2 ns, its lane_ripple run no error and a 99.1 ps release margin, and its lane_idle run no error and no edge.

## Current

In a bench of the receiver alone at tt with no forwarded clock, attempt 8 draws 120.0 uA against 121.4 uA for the six-stage receiver, and with the pad held at 0.25 V or 0.95 V (the levels between clock edges) the two differ by less than 0.1 uA. The detector's load draws about 40 uA from ck's rise until r passes XE5's threshold, about 0.2 ns a bit, which is under 1 uA on average at 100 Mb/s (estimated, not measured). The Schmitt trigger's wider devices add no current, because one side of it is off while idle.

Attempt 8 is kept. `make crossings` at 9931e9c, with the hand-placed slice, gave 125.6 mV of sense margin with the transmitting die at 1.08 V at ff_hot, and a 105.8 ps early margin with it at 1.32 V at ss_cold, with no error in either case (doc/crossings.rst). Sense enable still follows the receiving die, so the placement target stays open.
