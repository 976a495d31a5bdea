# Clock receiver: amplifier crowbar current and early margin

The first schematic of clock_rx used a 4 um by 8 um input inverter. Biased at its own trip point, an inverter of that size draws about 100 uA at tt and 310 uA at ff_hot (diode-connected inverter in a DC bench, schematic). The amplifier alone then took 0.24 pJ a bit at 500 Mb/s, nearly the receiver's whole share of the energy budget.

The inverter was cut to 1 um by 2 um. Its loop kept 71 to 89 degrees of phase margin at every corner, but the clock bench at tt then gave 105 ps from the clock pad to ck and 201 ps to the release of the data receiver's precharge. With the transmitting die 20% faster than the receiving one, the precharge was released 2 ps after the transmitter's gate opened, and with it 20% slower, sense enable rose 6 ps before N2 settled.

The fix is a 2 um by 4 um amplifier and ck stage, a 2 um pull-down on pc, and six delay stages instead of four ahead of sae. The clock bench at tt then gave 153 ps from pad to precharge release and 443 ps from pad to sae, for margins of 45 ps (early edge) and 62 ps (sense enable after N2) over both skews, at 0.16 pJ a bit.

These runs were made with `signoff sim signoff/jelpadlink.toml clock` on the schematic.
