# Data receiver slice layout

The data receiver (data_rx) is drawn under its own 20 um by 20 um TopMetal2 pad. A Metal5 sheet on VSS shields the slice from the pad, and every device lies under both, so the slice is exactly as large as its pad. The layout is made by `layout/data_rx.py` from the kit's PCells, which reads the device sizes and nets from `circuits/data_rx.spice`. You build it with `make layout`, which writes `build/gds/data_rx.gds`, and `make signoff` builds it first.

![data_rx layout](data_rx_layout.png)

The picture is made by `scripts/layout_picture.py build/gds/data_rx.gds doc/data_rx_layout.png`. It outlines the pad, the shield and the dummy's TopMetal1 sheet so that the devices below show.

## Floorplan

The devices stand in four rows, from the bottom:

| Row | Devices | Gates leave |
|---|---|---|
| 0 | NMOS input pair in ABBA order with a dummy at each end, tail, branch equaliser, assists, x-node resets | down |
| 1 | precharge and equaliser switches, then the NMOS halves of the inverters, latch and output gates | up |
| 2 | vhalf well (PMOS switches and equaliser), then the PMOS halves, each over its NMOS half | down |
| 3 | PMOS input pair in ABBA order with a dummy at each end, PMOS tail, reset devices | up |

The order of the assists, x-node resets and x-node equaliser in row 0, and of the two inverter columns in rows 1 and 2, was chosen from extracted candidates for the least wiring on the x and sense nodes, as told in the attempts on the sense core wiring. An NMOS and a PMOS of one gate in rows 1 and 2 share a single poly line. The input pairs of rows 0 and 3 stand one over the other, and the pad's devices take the outer places of each pair. Each row sends its sources and drains to a channel on one side, ending in a Metal1 supply rail, and its gates to a channel on the other side. Every pin reaches a Metal2 track, and a net that spans channels runs on a vertical Metal3 trunk.

The dummy capacitor sits on Metal5 above the middle of the pairs, with n3 on its bottom plate and VSS on its top plate, so that the top plate faces the pad. A TopMetal1 sheet on VSS widens the top plate 1.7 um past the bottom plate, and a Metal4 sheet on VSS lies under it. n3 never runs on TopMetal1 or TopMetal2.

## Routing rules for the pad and n3

The pad and n3 are kept apart and away from switching nets:

- The pad's gates leave its input devices on one side of each pair row and n3's on the other side.
- Each switch between the pad and n3 keeps one contact a strip, at opposite ends, and its strips leave on opposite sides. Two full strips facing each other add about 0.1 fF.
- In each channel the pad and n3 take the outer track. The track inside them is the one with the least switching wire beside them, and a quiet net there (vss, vdd or vhalf) is widened to cover them. Where switching wire is still left beside them, that track is left empty.
- The places beside the pad's trunk stay empty, and quiet trunks (vss and vdd) run one place away from n3's. Other trunks also keep a place apart where the tracks allow.

## Extracted figures

These figures come from `signoff extract signoff/data_rx.toml data_rx` on the layout of this commit (dummy of 2.35 um by 2.35 um), with capacitance only, on 2026-12-23. The totals add every extracted wiring capacitor on the node, and leave out the devices and the dummy capacitor itself.

| Figure | Pad | n3 |
|---|---|---|
| Wiring capacitance on the node | 14.8 fF | 12.6 fF |
| Coupling to each other | 0.062 fF | 0.062 fF |
| Coupling to pc | 0.10 fF | 0.22 fF |
| Coupling to pc_b | 0.09 fF | 0.38 fF |
| Coupling to tail | 0.37 fF | 0.49 fF |
| Coupling to ptail | 0.25 fF | 0.48 fF |
| Coupling to its own branch (di_p, di_n) | 0.10 fF | 0.08 fF |
| Coupling to the other branch (di_n, di_p) | 0.06 fF | 0.03 fF |

The sense flip-flop's internal nodes carry the most wiring after the pad and n3, mostly from long tracks side by side in the pair rows' channels and from trunks that span all four rows:

| Node | Wiring |
|---|---|
| x_p | 7.7 fF |
| x_n | 7.4 fF |
| sa_p | 6.5 fF |
| sa_n | 5.9 fF |
| di_p | 6.1 fF |
| di_n | 5.6 fF |
| tail | 7.9 fF |
| ptail | 7.0 fF |

The whole slice carries 102.9 fF of wiring (data_rx.wiring_fF). DRC is clean and LVS matches in `signoff run signoff/data_rx.toml --only drc,lvs`.

With this layout extracted, `signoff sim signoff/jelpadlink.toml slice --corner C --samples 0` gives:

| Corner | Sensed difference | One decided | Zero decided | Errors |
|---|---|---|---|---|
| tt | 109.8 mV | 181 ps | 212 ps | 0 |
| ss_cold | 100.8 mV | 377 ps | 575 ps | 0 |

## Planted fault

`tests/faults/data_rx_n3_under_pad.patch` straps part of n3's route on TopMetal1, under the pad, beside its trunk. DRC and LVS still pass with it, while the extracted pad-to-n3 coupling rises from 0.062 fF to 0.41 fF, so only a row on that coupling can catch it.
