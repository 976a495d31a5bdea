# Data receiver slice layout

The data receiver (data_rx) is drawn under its own 20 um by 20 um TopMetal2 pad. A Metal5 sheet on VSS shields the slice from the pad, and every device lies under both, so the slice is exactly as large as its pad. The layout is made by `layout/data_rx.py` from the kit's PCells, which reads the device sizes and nets from `circuits/data_rx.spice`. You build it with `make layout`, which writes `build/gds/data_rx.gds`, and `make signoff` builds it first.

![data_rx layout](data_rx_layout.png)

The picture is made by `scripts/layout_picture.py build/gds/data_rx.gds doc/data_rx_layout.png`. It outlines the pad, the shield and the dummy's TopMetal1 sheet so that the devices below show.

## Floorplan

The devices stand in four rows, from the bottom:

| Row | Devices | Gates leave |
|---|---|---|
| 0 | Input pair in ABBA order with a dummy at each end, tail, boost capacitor (a 4 um by 0.9 um NMOS in four fingers), boost hold device, branch equaliser | down |
| 1 | precharge and equaliser switches, then the NMOS halves of the inverters, latch and output gates | up |
| 2 | vhalf well (PMOS switches and equaliser), then the PMOS halves, each over its NMOS half | down |
| 3 | sense-node reset devices and their n-well tap | up |

The boost capacitor is a MOS device in the core's own row, not a MIM, because a MIM's plates would lie in the shield's layers under the pad, where a plate that swings at sense enable couples to the pad and moves N2 alone. An NMOS and a PMOS of one gate in rows 1 and 2 share a single poly line, and the pad's devices take the outer places of the pair. Each row sends its sources and drains to a channel on one side, ending in a Metal1 supply rail, and its gates to a channel on the other side. Every pin reaches a Metal2 track, and a net that spans channels runs on a vertical Metal3 trunk.

The dummy capacitor sits on Metal5 above the middle of the rows, with n3 on its bottom plate and VSS on its top plate, so that the top plate faces the pad. A TopMetal1 sheet on VSS widens the top plate 1.7 um past the bottom plate, and a Metal4 sheet on VSS lies under it. n3 never runs on TopMetal1 or TopMetal2.

## Routing rules for the pad and n3

The pad and n3 are kept apart and away from switching nets:

- The pad's gates leave its input devices on one side of each pair row and n3's on the other side.
- Each switch between the pad and n3 keeps one contact a strip, at opposite ends, and its strips leave on opposite sides. Two full strips facing each other add about 0.1 fF.
- In each channel the pad and n3 take the outer track. The track inside them is the one with the least switching wire beside them, and a quiet net there (vss, vdd or vhalf) is widened to cover them. Where switching wire is still left beside them, that track is left empty.
- The places beside the pad's trunk stay empty, and quiet trunks (vss and vdd) run one place away from n3's. Other trunks also keep a place apart where the tracks allow.

## Extracted figures

These figures come from `signoff extract signoff/data_rx.toml data_rx` on the layout of this commit (dummy of 2.45 um by 2.45 um), with capacitance only, on 2026-12-23. Each total adds every extracted capacitor on the node, the pad's own plate over the shield included, and leaves out the devices and the dummy capacitor itself. The coupling bench of the slice configuration prints the same totals (`coupling.pad_wiring_ff` and one figure for each inner node).

| Figure | Pad | n3 |
|---|---|---|
| Wiring capacitance on the node | 13.1 fF | 10.8 fF |
| Coupling to each other | 0.043 fF | 0.043 fF |
| Coupling to pc | 0.11 fF | 0.16 fF |
| Coupling to pc_b | 0.10 fF | 0.25 fF |
| Coupling to tail | 0.43 fF | 0.12 fF |
| Coupling to its own branch (di_p, di_n) | 0.11 fF | 0.08 fF |
| Coupling to the other branch (di_n, di_p) | 0.09 fF | 0.24 fF |

The inner nodes of the sense flip-flop still run through the channels, so each carries more than the 3 fF aimed at:

| Node | Wiring |
|---|---|
| tail | 7.1 fF |
| boost | 5.8 fF |
| di_p | 8.1 fF |
| di_n | 5.9 fF |
| sa_p | 5.2 fF |
| sa_n | 5.7 fF |

The whole slice carries 83.4 fF of extracted capacitance between distinct nets. DRC is clean and LVS matches in `signoff run signoff/data_rx.toml`, which ends in SIGNOFF PASS.

With this layout extracted, `signoff run signoff/data_rx.toml` (2026-12-23) gives, from its slice bench:

| Corner | Sensed difference | One decided | Zero decided | Precharge residual | Lowest boost | Largest tail gate to source | Errors |
|---|---|---|---|---|---|---|---|
| tt | 136.3 mV | 123 ps | 130 ps | 0.8 mV | -0.28 V | 1.36 V | 0 |
| ss_cold | 120.9 mV | 191 ps | 207 ps | 2.1 mV | -0.30 V | 1.27 V | 0 |
| ss_hot | 122.5 mV | 201 ps | 215 ps | 1.1 mV | -0.25 V | 1.23 V | 0 |
| ff_hot | 149.8 mV | 90 ps | 94 ps | 0.5 mV | -0.28 V | 1.47 V | 0 |

## Planted fault

`tests/faults/data_rx_n3_under_pad.patch` straps part of n3's route on TopMetal1, under the pad, beside its trunk. DRC and LVS still pass with it, while the extracted pad-to-n3 coupling rises from 0.043 fF to 0.39 fF, so only a row on that coupling can catch it.
