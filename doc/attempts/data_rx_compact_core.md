# Data receiver slice: sense core wiring, attempts

The drawn slice decides a zero slowly at ss_cold because the sense flip-flop's internal nodes carry far more wiring than the schematic was sized for. The aim was to cut it by re-floorplanning the core into two adjacent rows, with x_p and x_n at most 3 fF each, sa_p, sa_n, di_p, di_n, tail and ptail at most 4 fF each, the pad and n3 no larger than in the kept layout, and a zero decided in about 420 ps at ss_cold with no errors. None of the two-row attempts (A to C) reached it. The kept layout (D) is still the four-row one described in the data receiver slice layout document, with its devices reordered, which removes the errors at ss_cold but leaves the zero at 575 ps.

## How the figures were made

Capacitances are extracted layout figures from `signoff extract signoff/data_rx.toml data_rx`. Each is the sum of every extracted wiring capacitor on the net, in fF. Slice figures come from `signoff sim signoff/jelpadlink.toml slice --corner C --samples 0` on the extracted slice, run on 2026-12-23, and give the sensed difference in mV, then the worst one and zero decisions in ps, then the errors of the bench. Every layout passed DRC and LVS in `signoff run signoff/data_rx.toml --only drc,lvs` unless the table says otherwise.

| Layout | x_p / x_n | sa_p / sa_n | tail | ptail | di_p / di_n | pad | n3 | pad to n3 | ss_cold | tt |
|---|---|---|---|---|---|---|---|---|---|---|
| Four-row layout before | 8.92 / 7.25 | 7.62 / 7.15 | 7.14 | 7.04 | 6.73 / 6.18 | 15.13 | 13.85 | 0.063 | 98.8, 366 / 634, 4 errors | 108.3, 173 / 228, 0 errors |
| A | 8.23 / 6.36 | 10.55 / 10.20 | 4.77 | 3.96 | 7.97 / 7.64 | 14.26 | 10.85 | 0.138 | 85.1, 426 / 620, 4 errors | 93.2, 225 / 230, 0 errors |
| B | 8.61 / 6.45 | 9.89 / 10.03 | 6.50 | 5.13 | 8.10 / 7.18 | 13.89 | 12.18 | 0.255 | 92.7, 498 / 636, 9 errors | 102.8, 234 / 237, 0 errors |
| C | 7.90 / 6.73 | 8.28 / 8.74 | 6.50 | 5.13 | 8.41 / 8.39 | 14.03 | 12.03 | 0.171 | 92.4, 390 / 625, 4 errors | 102.6, 187 / 238, 0 errors |
| D, kept | 7.70 / 7.41 | 6.46 / 5.93 | 7.86 | 7.04 | 6.05 / 5.58 | 14.85 | 13.09 | 0.062 | 100.8, 377 / 575, 0 errors | 109.8, 181 / 212, 0 errors |

Attempt A puts the two phase rows (switches, equaliser, inverters, output buffers and SR latch) at the bottom and the core above them, the NMOS row under the PMOS row with their gates facing. The pairs take single fingers (3 um and 2 um) so that the NMOS row holds the pair, the tail, the latch NMOS, the assists, the branch equaliser and the x-node devices in 19 um. The pad's gates join the two pairs in poly, n3's too, and the latch NMOS and PMOS of one gate share a poly line. The rows reach 20.8 um, so it does not fit under the pad.

Attempt B keeps A's order of rows with two-finger pairs, which makes the core rows 1.5 um and 1 um tall. The NMOS tail moves into the gap that the vhalf well leaves in the phase NMOS row, right under the pair's sources across the shared vss rail, and the row margins shrink to 0.4 um. It fits in 19.4 um, but the pad couples to n3 by 0.26 fF, mostly because the pad's gate track and n3's face each other across the core's gate channel with no wire between them over the pair.

Attempt C is B with a vss track between the pad's and n3's gate tracks and with the order and orientation of the core's devices chosen by a local search of about 150 builds. The search minimised 12 (x_p + x_n) + 11 (sa_p + sa_n) + 4 (tail + ptail) + 2 (di_p + di_n) plus penalties on the imbalance of each pair, on the pad and n3 and on the pad-to-n3 coupling. Its rows are:

```
("up",   ntap:vhalf XMsp1 XMep~! XMsp3^ XMpcp XMsbp XMbp2 XMbn2 XMq3 XMq4 XMqb3 XMqb4 ntap:vdd)
("down", ptap XMsn1=XMsp1 XMen=XMep~! XMsn3=XMsp3^ XMtail*3 XMpcn=XMpcp XMsbn=XMsbp XMbp1=XMbp2
         XMbn1=XMbn2 XMq1=XMq3 XMq2=XMq4 XMqb1=XMqb3 XMqb2=XMqb4)
("up",   dummy:XMin1a*2 XMin1a*2 XMin2a*2 XMin2b*2 XMin1b*2 dummy:XMin1a*2 XMas1*1 XMxr1 XMex XMxr2
         XMas2*1 XMed^ XMln1 XMln2 XMag1^ XMag2)
("down", dummy:XMip1a=dummy:XMin1a XMip1a=XMin1a XMip2a XMip2b XMip1b dummy:XMip1a XMptail*4 ntap:vdd
         XMlp1=XMln1 XMlp2=XMln2 XMrp1 XMrp2)
```

Attempt D keeps the four rows of the earlier layout and searches the same way over the order and orientation of the tail, branch equaliser, assists and x-node devices in row 0, the order of the inverter and latch columns in rows 1 and 2, and the order of the PMOS tail, resets and tap in row 3, with heavier penalties on the pad and n3. About 160 builds were extracted. It moves the x-node resets and equaliser between the assists, turns XMag2 and XMas2 so that their gates leave upwards, and swaps the two inverter columns. It is the committed layout.

## Why the wiring stays large

Side coupling between Metal2 tracks one pitch apart is about 0.3 fF per um, and it is the largest term on every core node. In the ABBA pairs the x_p drains lie at both ends and the x_n drains between them, with ptail on every other strip, so x_p, x_n and ptail run side by side across the pair in any order of tracks. In attempt B they couple x_p to ptail by 2.4 fF and to x_n by 1.7 fF. The cross-coupled latch puts each sense node on the NMOS drains, on the gates and on the PMOS drains, which are three different channels whichever way the rows face, and the output buffers add a fourth. The channel router gives each net one Metal2 track per channel and one Metal3 trunk, so these spans cannot be shortened much by placement alone.

## What each node is worth

To see which targets matter, the ss_cold deck of the kept layout's slice run was rerun with ngspice after scaling every extracted wiring capacitor that touches the named nets, and measured with `benches/slice_measure.py`. These are extracted figures with scaled parasitics, not a layout.

| Nets scaled | Factor | Difference | One / zero decision | Errors |
|---|---|---|---|---|
| none | 1 | 98.8 mV | 366 / 634 ps | 4 |
| x_p, x_n | 0.35 | 99.5 mV | 367 / 501 ps | 0 |
| sa_p, sa_n | 0.5 | 99.1 mV | 319 / 550 ps | 0 |
| tail, ptail | 0.55 | 99.4 mV | 359 / 611 ps | 4 |
| di_p, di_n | 0.6 | 98.7 mV | 355 / 624 ps | 4 |
| x and sense nodes at their targets | 0.34 to 0.56 | 99.8 mV | 323 / 468 ps | 0 |
| every core node at its target | 0.34 to 0.65 | 100.5 mV | 311 / 461 ps | 0 |

The x nodes are worth most, then the sense nodes. Cutting either alone removes the errors at ss_cold, while the tails and branches change little. With every core node at its target the zero still takes 461 ps, so the targets alone do not reach 420 ps.

A layout that reaches them needs a core drawn by hand rather than by the channel router, with the latch's cross-coupling and the pairs' drains joined on Metal1 inside the rows and the x nodes kept between the PMOS pair's drains and the assists' gates.

## Boosted core placed by hand

The boosted StrongARM core replaced the core above, and its slice was first drawn in the existing rows with the channel router. The aim on the extracted slice is at most about 7 fF of wiring on the pad and at most about 3 fF on each inner node (tail, boost, di_p, di_n, sa_p, sa_n). Attempt E places every device at coordinates written in `layout/data_rx.py` and draws each wire by hand, as described in the data receiver slice layout document. The figures are extracted, from the coupling and slice benches of `signoff run signoff/data_rx.toml` on 2026-12-23. The layout before E was measured with its 2.45 um dummy, and E with its 2.41 um dummy.

| Layout | pad | n3 | tail | boost | di_p / di_n | sa_p / sa_n | pad to n3 | ss_cold | tt |
|---|---|---|---|---|---|---|---|---|---|
| Rows with the channel router, before | 13.1 | 10.8 | 7.1 | 5.8 | 8.1 / 5.9 | 5.2 / 5.7 | 0.043 | 120.9 mV, 191 / 207 ps, 0 errors | 136.3 mV, 123 / 130 ps, 0 errors |
| E, placed by hand | 9.24 | 6.90 | 2.54 | 2.05 | 1.54 / 2.30 | 3.15 / 3.29 | 0.099 | 132.2 mV, 138 / 152 ps, 0 errors | 150.3 mV, 90 / 99 ps, 0 errors |

Capacitances are in fF, and the corner columns give the sensed difference, the one / zero decision times and the errors of the slice bench. E meets the 3 fF aim on tail, boost, di_p and di_n, and misses it by 0.15 fF and 0.29 fF on sa_p and sa_n. It misses the 7 fF aim on the pad, with 9.24 fF. From the kit's extraction coefficients, about 4.5 fF of that is the pad plate over the shield and the dummy's sheet, with its stack, so the wiring below Metal5 would have to fall to about 2.5 fF to reach the aim. E's first drawing coupled the pad to n3 by 0.206 fF, and the steps that brought it under 0.1 fF are in doc/failures/data_rx-hand-layout-pad-n3.md.

## Matching the two halves of the hand-placed core

Layout E moved the sense flip-flop's input offset to about -32 mV (doc/failures/data_rx-hand-layout-offset.md). The aim was to bring the offset bench's two mismatch samples at tt back within about 3 mV of the channel-routed layout's -8.8 and -5.3 mV, with pad_n3_coupling, reference_match, DRC and LVS still met. The offsets come from `signoff sim signoff/jelpadlink.toml offset --corner tt`, with `--samples 0` for the column without mismatch and `--samples 2` for the two samples, and the capacitances from the coupling bench, all on the extracted slice on 2026-12-23. The aim was not reached. The offset without mismatch fell from -32.6 to +6.3 mV, but the two samples read +10.9 and +1.9 mV.

| Layout | di_p / di_n | sa_p / sa_n | pad to n3 | Offset, no mismatch | Samples 1 and 2 |
|---|---|---|---|---|---|
| Channel-routed (4390d31) | 8.1 / 5.9 | 5.2 / 5.7 | 0.043 | -1.9 mV | -8.8 / -5.3 mV |
| E (be529a7) | 1.54 / 2.30 | 3.15 / 3.29 | 0.0994 | -32.6 mV | -43.2 / -33.3 mV |
| F, own drain strip a finger, matched bars, n3's join 0.27 um above the pad's gates | 3.27 / 2.76 | 3.25 / 3.37 | 0.112 | -12.0 mV | not run |
| G, F with n3's join 0.66 um above the pad's gates | 3.29 / 2.79 | 3.26 / 3.39 | 0.1003 | not run | not run |
| H, G with the latch 0.1 um higher and n3's join 0.76 um above the pad's gates (accf98b) | 3.30 / 2.79 | 3.23 / 3.37 | 0.0991 | -11.2 mV | -15.6 / -5.6 mV |
| I, H with sa_p and sa_n on Metal4 | 3.31 / 2.79 | 3.69 / 3.81 | 0.0991 | +7.3 mV | not run |
| J, I with the di_n bar nearer the tail bar (35a50de, kept) | 3.12 / 2.85 | 3.69 / 3.81 | 0.0991 | +6.3 mV | +10.9 / +1.9 mV |

Capacitances are in fF. F and G missed pad_n3_coupling, and G was not simulated. With J, the 30 samples of the offset bench give a mean of +6.5 mV and a sigma of 6.27 mV.

To find each term's share, the offset deck without mismatch was rerun with ngspice, outside signoff, on copies of the extracted netlist edited by a script. Making a pair of nodes equal replaces each coupling of one node with the mean of it and its mirror's (pad and n3, di_p and di_n, sa_p and sa_n, set and reset).

| Netlist | Edit | Offset |
|---|---|---|
| E | none | -32.6 mV |
| E | di_p's junctions as large as di_n's | -19.0 mV |
| E | and 0.76 fF added from di_p to vss | -10.2 mV |
| E | junctions equal, every coupling of the two halves equal | +2.4 mV |
| H | di_p and di_n equal | -15.1 mV |
| H | sa_p and sa_n equal | +6.3 mV |
| J | di_p and di_n equal | +3.4 mV |
| J | sa_p and sa_n equal | +5.3 mV |
| J | pad and n3 equal | +4.4 mV |

In J, the 0.27 fF that di_p carries above di_n is worth about +2.9 mV and lies mostly on the equaliser's Metal2 link, and the pad's coupling to tail is worth about +1.9 mV. The same sample number does not draw the same mismatch on every device in two layouts, because ngspice draws it in the order of the extracted netlist. Reversing the device order of E's netlist moved sample 1 from -43.2 to -46.3 mV, so the two samples can differ from the channel-routed layout's even with the same offset without mismatch.
