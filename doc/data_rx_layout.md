# Data receiver slice layout

The data receiver (data_rx) is drawn under its own 20 um by 20 um TopMetal2 pad. A Metal5 sheet on VSS shields the slice from the pad, and every device lies under both, so the slice is exactly as large as its pad. `layout/data_rx.py` places each device of `circuits/data_rx.spice` from the kit's PCells at coordinates written in the script, and draws every wire by hand, without a router. The sizes come from the schematic. You build it with `make layout`, which writes `build/gds/data_rx.gds`, and `make signoff` builds it first.

![data_rx layout](data_rx_layout.png)

The picture is made by `scripts/layout_picture.py build/gds/data_rx.gds doc/data_rx_layout.png`. It outlines the pad, the shield and the dummy's TopMetal1 sheet so that the devices below show.

## Floorplan

The core of the sense flip-flop stands in the middle of the slice, with the input pair at the bottom and the latch right above it. The precharge switches are on its left and the peripheral logic is on its right.

| Place | Devices | Notes |
|---|---|---|
| Bottom middle, y 1.5 um | end dummy, XMin2a, XMin1a, XMin1b, XMin2b, end dummy | ABBA with one 3 um finger a device, each with its own drain strip |
| Bottom right | XMtail (two 2 um fingers), XMboost (two 2 um fingers), XMhold | boost is joined on Metal1 under the row |
| Above the pair, y 6.1 um | XMln1, XMln2, then XMed | XMln1 and XMln2 are placed mirror-wise about the pair's middle |
| PMOS row, y 8.4 um | XMrp1, XMlp1, XMlp2, XMrp2 | each latch PMOS over its NMOS on one poly gate |
| Bottom left, vhalf well above | XMen and XMep, XMsn1 and XMsp1, XMsn3 and XMsp3 | one column each, NMOS under PMOS |
| Top left | XMpcn and XMpcp | pc inverter beside the switches it drives |
| Right, y 5.0 to 9.4 um | sae inverter, set and reset buffers, the two NOR gates | NMOS under PMOS, each column on shared poly gates |
| Metal5, over the switches | XCdum (cap_cmim, 2.41 um square) | VSS on the top plate |

The latch is cross-coupled between its NMOS and PMOS rows on two short Metal2 wires, and the resets join it on Metal2 over the PMOS row. The pair's tail strips are joined on Metal2 across the pair to the tail device. The two halves of the sense flip-flop are drawn alike, because any difference in capacitance between di_p and di_n, or between sa_p and sa_n, becomes input offset:

- Each drain strip of the pair faces the other branch's drain strip, and each source strip faces a tail or dummy strip.
- di_p and di_n are each joined on a Metal2 bar of the same length across the pair, at y 4.1 um and 3.55 um, and each rises on Metal3 to its latch device. Both risers cross n3's poly join.
- sa_p and sa_n run from the latch to their buffers on Metal4, under the shield and clear of sae_b and sae.

The branch equaliser is the exception. It sits beside XMln2, so di_n reaches it on a short Metal1 bridge while di_p reaches it on a 2.5 um Metal2 link. The NOR gates share the diffusion between their series PMOS, so x1 and x2 carry no wire. Besides the branch risers and the sense nodes, three signals cross the slice above Metal2. sae runs on Metal3 from the resets down to the tail, set runs on Metal3 to its NOR gate, and pc runs on Metal4 from its inverter to the switches.

The dummy capacitor sits on Metal5 over the switch columns, with n3 on its bottom plate and VSS on its top plate, so that the top plate faces the pad. A TopMetal1 sheet on VSS widens the top plate 1.7 um past the bottom plate, and a Metal4 sheet on VSS lies under it. n3 never runs on TopMetal1 or TopMetal2.

## Routing rules for the pad and n3

The pad and n3 must be kept apart, because the slice may add at most 0.1 fF between them:

- The pad's two gates join in poly under the pair's middle, and the via stack from the pad lands on that join. n3's gates join in poly over the pair, 0.76 um above the tips of the pad's gates. At 0.66 um the coupling read 0.1003 fF.
- n3's fingers do not share a strip with the pad's. A shared strip puts an n3 gate 0.58 um from a pad gate and adds about 0.05 fF.
- The equaliser keeps one contact a strip, at opposite ends, with the pad's contact outermost and n3's towards the middle. The pad switch column's pad strip stands between the equaliser and two vhalf strips, which keep it from n3's switch column.
- The pad runs from the switches to its stack on Metal3 at y 0.3 um, well below the ends of n3's gates and strips. On Metal2 at 0.55 um it added 0.01 fF at each of n3's columns.
- n3 runs from the switches on Metal2 at y 7.65 um, under the Metal4 floor of the dummy, and drops to the pair at the far end of its poly join.

Magic's extraction couples facing wires over more than 1 um, so a spacing alone does not separate two long wires. Place a quiet strip between them instead.

## Extracted figures

These figures come from `signoff run signoff/data_rx.toml` at commit 35a50de on 2026-12-23 (extracted layout, capacitance only). Each total adds every extracted capacitor on the node, the pad's own plate over the shield included, and leaves out the devices and the dummy capacitor itself. The coupling bench prints the same totals (`coupling.pad_wiring_ff` and one figure for each inner node).

| Figure | Pad | n3 |
|---|---|---|
| Wiring capacitance on the node | 9.35 fF | 7.00 fF |
| Coupling to each other | 0.099 fF | 0.099 fF |
| Coupling to vhalf | 0.53 fF | 0.67 fF |
| Coupling to pc | 0.21 fF | 0.12 fF |
| Coupling to pc_b | 0.08 fF | 0.14 fF |
| Coupling to tail | 0.15 fF | 0.09 fF |
| Coupling to di_p | 0.09 fF | 0.10 fF |
| Coupling to di_n | 0.03 fF | 0.08 fF |

| Node | Wiring | Largest couplings |
|---|---|---|
| tail | 3.33 fF | vss 1.15 fF, di_n 0.71 fF, di_p 0.61 fF |
| boost | 2.05 fF | |
| di_p | 3.12 fF | di_n 1.41 fF, tail 0.61 fF, vss 0.57 fF |
| di_n | 2.85 fF | di_p 1.41 fF, tail 0.71 fF, vss 0.38 fF |
| sa_p | 3.69 fF | vss 1.17 fF, sa_n 1.10 fF, sae 0.29 fF, set 0.23 fF |
| sa_n | 3.81 fF | vss 1.21 fF, sa_p 1.10 fF, sae 0.25 fF, set 0.16 fF |

The drain junctions of the pair are equal, with 2.55 um² on di_p and on di_n counting the latch and equaliser. di_p still carries 0.27 fF more than di_n, most of it on the equaliser's link, and sa_p and sa_n now carry about 0.45 fF more each than when they ran on Metal2, because Metal4 lies close under the shield. The pad carries 9.35 fF against the 7 fF aimed at. From the kit's extraction coefficients, about 4.5 fF of it is the pad itself over the shield and the dummy's sheet, with its stack through them, which no placement below Metal5 changes. This share was estimated and not extracted separately. The whole slice carries 45.4 fF of extracted capacitance between distinct nets.

The slice bench of the same run gives:

| Corner | Sensed difference | One decided | Zero decided | Precharge residual | Errors |
|---|---|---|---|---|---|
| tt | 149.7 mV | 98 ps | 99 ps | 1.8 mV | 0 |
| ss_cold | 132.0 mV | 150 ps | 152 ps | 3.2 mV | 0 |
| ss_hot | 134.2 mV | 160 ps | 161 ps | 2.2 mV | 0 |
| ff_hot | 165.5 mV | 72 ps | 72 ps | 1.3 mV | 0 |

A one and a zero are now decided equally fast. At tt the boosted node falls to -0.31 V and the tail sees at most 1.39 V from gate to source. reference_match gives C_N2 minus C_N3 of +0.31 fF at tt with the 2.41 um dummy. DRC is clean and LVS matches, and the run ends in SIGNOFF PASS.

## Input offset

The offset bench (`signoff sim signoff/jelpadlink.toml offset --corner tt`, 2026-12-23, extracted slice at commit 35a50de) gives these figures. A negative offset means that the decision turns from 0 to 1 at a negative input.

| Run | This layout | First hand-placed layout (be529a7) | Channel-routed layout (4390d31) |
|---|---|---|---|
| No mismatch (`--samples 0`) | +6.3 mV | -32.6 mV | -1.9 mV |
| Mismatch samples 1 and 2 | +10.9 and +1.9 mV | -43.2 and -33.3 mV | -8.8 and -5.3 mV |
| 30 mismatch samples, mean and sigma | +6.5 mV and 6.27 mV | not run | not run |

The same sample number does not draw the same mismatch on every device in two layouts, because ngspice draws the mismatch in the order of the extracted netlist, which follows the drawing. Reversing the device order of the first hand-placed layout's netlist, rerun with ngspice outside signoff, moved its sample 1 from -43.2 to -46.3 mV. The run without mismatch is therefore the figure to compare. The offset that is left comes from the equaliser's link on di_p and from the pad's larger coupling to tail. With every coupling of the two halves made equal in a copy of the extracted netlist, rerun the same way without mismatch, the deck reads +2.4 mV, which the wiring of the two halves does not explain.

## The lane on this slice

`signoff sim signoff/jelpadlink.toml lane_fast --corner ss_cold --samples 0` (2026-12-23, commit 35a50de) ran the whole lane with this extracted slice and the other blocks' schematics:

| Gap | Errors | Sense margin | One / zero decided | Early margin | Late margin | Release margin | Gate margin | Precharge residual |
|---|---|---|---|---|---|---|---|---|
| 2 um | 0 | 118.6 mV | 167 / 169 ps | 187 ps | 427 ps | 259 ps | 272 ps | 9.3 mV |
| 1 um | 0 | 185.3 mV | 157 / 166 ps | 203 ps | 424 ps | 277 ps | 273 ps | 19.8 mV |

Over bits of both polarities at the 2 um gap, the pad sits 121 to 125 mV above n3 for a one and 154 to 159 mV below it for a zero at sense enable. The falling sense node crosses VDD/2 170 to 190 ps after sense enable and is at -0.09 V (sa_p) or -0.11 V (sa_n) 300 ps after it, pulled below VSS by the boost, and q follows. In the warm-up cycles before the data starts, the pad sits 5.5 mV below n3, and sa_p is still at 0.75 V 300 ps after sense enable while sa_n falls, so the zero is resolved slowly there. The bench saves neither di_p nor di_n, so their waveforms were not read.

The model bench at tt (`signoff sim signoff/jelpadlink.toml model --corner tt --samples 0`, same day and commit) gives c_n2_minus_n3_ff = 0.27 and model_agreement = 0.73 %.

## Planted fault

`tests/faults/data_rx_n3_under_pad.patch` straps part of n3's riser in the switch columns on TopMetal1, under the pad. DRC and LVS still pass with it, while the extracted pad-to-n3 coupling rises from 0.099 fF to 0.222 fF, so only the row on that coupling can catch it.
