# Data receiver slice layout

The data receiver (data_rx) is drawn under its own 20 um by 20 um TopMetal2 pad. A Metal5 sheet on VSS shields the slice from the pad, and every device lies under both, so the slice is exactly as large as its pad. `layout/data_rx.py` places each device of `circuits/data_rx.spice` from the kit's PCells at coordinates written in the script, and draws every wire by hand, without a router. The sizes come from the schematic. You build it with `make layout`, which writes `build/gds/data_rx.gds`, and `make signoff` builds it first.

![data_rx layout](data_rx_layout.png)

The picture is made by `scripts/layout_picture.py build/gds/data_rx.gds doc/data_rx_layout.png`. It outlines the pad, the shield and the dummy's TopMetal1 sheet so that the devices below show.

## Floorplan

The core of the sense flip-flop stands in the middle of the slice, with the input pair at the bottom and the latch right above it. The precharge switches are on its left and the peripheral logic is on its right.

| Place | Devices | Notes |
|---|---|---|
| Bottom middle, y 1.5 um | end dummy, XMin2a, XMin1a and XMin1b, XMin2b, end dummy | ABBA with 3 um fingers. The pad's two fingers share di_p, and n3's fingers stand apart from them. |
| Bottom right | XMtail (two 2 um fingers), XMboost (two 2 um fingers), XMhold | boost is joined on Metal1 under the row |
| Above the pair, y 6.0 um | XMln1, XMln2, then XMed | di_p rises on Metal1 from the pair's middle strip into XMln1 |
| PMOS row, y 8.4 um | XMrp1, XMlp1, XMlp2, XMrp2 | each latch PMOS over its NMOS on one poly gate |
| Bottom left, vhalf well above | XMen and XMep, XMsn1 and XMsp1, XMsn3 and XMsp3 | one column each, NMOS under PMOS |
| Top left | XMpcn and XMpcp | pc inverter beside the switches it drives |
| Right, y 5.0 to 9.4 um | sae inverter, set and reset buffers, the two NOR gates | NMOS under PMOS, each column on shared poly gates |
| Metal5, over the switches | XCdum (cap_cmim, 2.41 um square) | VSS on the top plate |

The latch is cross-coupled between its NMOS and PMOS rows on two short Metal2 wires, and the resets join it on Metal2 over the PMOS row. The pair's tail strips are joined on Metal2 across the pair to the tail device, and its di_n strips on Metal2 at the top of the pair. The NOR gates share the diffusion between their series PMOS, so x1 and x2 carry no wire. Three signals cross the slice above Metal2. sae runs on Metal3 from the resets down to the tail, set runs on Metal3 to its NOR gate, and pc runs on Metal4 from its inverter to the switches.

The dummy capacitor sits on Metal5 over the switch columns, with n3 on its bottom plate and VSS on its top plate, so that the top plate faces the pad. A TopMetal1 sheet on VSS widens the top plate 1.7 um past the bottom plate, and a Metal4 sheet on VSS lies under it. n3 never runs on TopMetal1 or TopMetal2.

## Routing rules for the pad and n3

The pad and n3 must be kept apart, because the slice may add at most 0.1 fF between them:

- The pad's two gates join in poly under the pair, and the via stack from the pad lands on that join. n3's gates join in poly over the pair, 0.62 um above the tips of the pad's gates.
- n3's fingers do not share a strip with the pad's. A shared tail strip puts an n3 gate 0.58 um from a pad gate and adds about 0.05 fF.
- The equaliser keeps one contact a strip, at opposite ends, with the pad's contact outermost and n3's towards the middle. The pad switch column's pad strip stands between the equaliser and two vhalf strips, which keep it from n3's switch column.
- The pad runs from the switches to its stack on Metal3 at y 0.3 um, well below the ends of n3's gates and strips. On Metal2 at 0.55 um it added 0.01 fF at each of n3's columns.
- n3 runs from the switches on Metal2 at y 7.65 um, under the Metal4 floor of the dummy, and drops to the pair at the far end of its poly join.

Magic's extraction couples facing wires over more than 1 um, so a spacing alone does not separate two long wires. Place a quiet strip between them instead.

## Extracted figures

These figures come from `signoff run signoff/data_rx.toml` at commit be529a7 on 2026-12-23 (extracted layout, capacitance only). Each total adds every extracted capacitor on the node, the pad's own plate over the shield included, and leaves out the devices and the dummy capacitor itself. The coupling bench prints the same totals (`coupling.pad_wiring_ff` and one figure for each inner node).

| Figure | Pad | n3 |
|---|---|---|
| Wiring capacitance on the node | 9.24 fF | 6.90 fF |
| Coupling to each other | 0.099 fF | 0.099 fF |
| Coupling to vhalf | 0.53 fF | 0.67 fF |
| Coupling to pc | 0.21 fF | 0.12 fF |
| Coupling to pc_b | 0.08 fF | 0.14 fF |
| Coupling to tail | 0.13 fF | 0.07 fF |
| Coupling to di_p | 0.10 fF | 0.09 fF |
| Coupling to di_n | 0.03 fF | 0.14 fF |

| Node | Wiring |
|---|---|
| tail | 2.54 fF |
| boost | 2.05 fF |
| di_p | 1.54 fF |
| di_n | 2.30 fF |
| sa_p | 3.15 fF |
| sa_n | 3.29 fF |

The pad carries 9.2 fF against the 7 fF aimed at, and sa_p and sa_n are a little above the 3 fF aimed at. From the kit's extraction coefficients, about 4.5 fF of the pad's figure is the pad itself over the shield and the dummy's sheet, with its stack through them, which no placement below Metal5 changes. This share was estimated and not extracted separately. The whole slice carries 42.4 fF of extracted capacitance between distinct nets, against 83.4 fF in the earlier four-row layout.

The slice bench of the same run gives:

| Corner | Sensed difference | One decided | Zero decided | Precharge residual | Errors |
|---|---|---|---|---|---|
| tt | 150.3 mV | 90 ps | 99 ps | 2.0 mV | 0 |
| ss_cold | 132.2 mV | 138 ps | 152 ps | 3.3 mV | 0 |
| ss_hot | 134.8 mV | 145 ps | 161 ps | 2.3 mV | 0 |
| ff_hot | 166.4 mV | 66 ps | 72 ps | 1.5 mV | 0 |

At tt the boosted node falls to -0.31 V and the tail sees at most 1.40 V from gate to source (`signoff sim signoff/data_rx.toml slice --corner tt`, same day). reference_match gives C_N2 minus C_N3 of +0.035 fF at tt with the 2.41 um dummy. DRC is clean and LVS matches, and the run ends in SIGNOFF PASS.

## The lane on this slice

`signoff sim signoff/jelpadlink.toml lane_fast --corner ss_cold --samples 0` (2026-12-23) ran the whole lane with this extracted slice and the other blocks' schematics:

| Gap | Errors | Sense margin | One / zero decided | Early margin | Late margin | Release margin | Gate margin | Precharge residual |
|---|---|---|---|---|---|---|---|---|
| 2 um | 0 | 119.3 mV | 155 / 168 ps | 187 ps | 427 ps | 260 ps | 272 ps | 8.5 mV |
| 1 um | 0 | 185.5 mV | 147 / 164 ps | 203 ps | 426 ps | 279 ps | 273 ps | 19.5 mV |

Over bits of both polarities at the 2 um gap, the pad sits about 122 mV above n3 for a one and 157 to 161 mV below it for a zero at sense enable. sa_p or sa_n is at its rail 300 ps later (the falling one at -0.12 V, pulled below VSS by the boost), and q follows. The bench saves neither di_p nor di_n, so their waveforms were not read.

The model bench at tt (`signoff sim signoff/jelpadlink.toml model --corner tt --samples 0`, same day) gives c_n2_minus_n3_ff = 0.0005 and model_agreement = 0.14 %.

## Planted fault

`tests/faults/data_rx_n3_under_pad.patch` straps part of n3's riser in the switch columns on TopMetal1, under the pad. DRC and LVS still pass with it, while the extracted pad-to-n3 coupling rises from 0.099 fF to 0.22 fF, so only the row on that coupling can catch it.
