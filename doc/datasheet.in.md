# jelpadlink datasheet

jelpadlink is a contactless data lane between two SG13G2 dies stacked face to face. Each die has a 20 um TopMetal2 mini-pad for data and a pad twenty times larger for the forwarded bit clock, and the pads couple through the oxide between the dies (7 fF at a 2 um gap, 14 fF at 1 um). The lane sends one bit per period by return-to-VDD/2 signalling: both plates and the receiver's reference node are precharged to VDD/2, the transmitter then drives its pad to a rail, and a StrongARM sense flip-flop with an SR latch decides the coupled step against a reference node that carries a dummy capacitor. It runs at 500 Mb/s from a 1 GHz clock, or at 100 Mb/s with the slow pin high.

## Pins

| Die | Pin | Direction | Function |
|---|---|---|---|
| transmitting | clk | in | 1 GHz clock, twice the bit rate at 500 Mb/s |
| transmitting | rst_n | in | Asynchronous reset, released synchronously; a reset restarts the 256-cycle warm-up |
| transmitting | slow | in | 1 selects 100 Mb/s (10 clock cycles a bit), 0 selects 500 Mb/s; taken at a bit boundary |
| transmitting | din | in | Data, taken in the cycle in which req is high |
| transmitting | req | out | High in the last cycle of each bit; low through the warm-up |
| transmitting | data_pad, clock_pad | pad | TopMetal2 mini-pad (20 um) and clock pad |
| receiving | data_pad, clock_pad | pad | The partner pads |
| receiving | q | out | Received bit, held by the SR latch from its decision to the next one |
| receiving | rx_data, rx_clk | out | q registered on ck's next rising edge in a kit flip-flop, and that clock |
| each die | vdd, vss | supply | 1.2 V nominal |

Data from the first req after a reset arrives at q without loss while clk runs. After clk stops, assert rst_n before data resumes, so that the 256-cycle warm-up restarts the clock receiver. Bits sent right after a restart without a reset are lost. The received bit is valid about 1 ns after the rise of the transmit phase at 500 Mb/s at tt and holds until the next decision.

## Operating range

| Quantity | Range |
|---|---|
| Supply of each die | 1.08 to 1.32 V, each die on its own supply |
| Temperature | -20 to 85 C |
| Data channel | 7 fF (2 um gap) to 14 fF (1 um gap) |
| Clock channel | twenty times the data channel |
| Receiving supply ripple | 100 mV peak to peak at 125 MHz |

## Figures

Every row of the specification and the project's own rows, from @RUN@. Worst is the worst corner or sample of the row, and Where names it. data_rx is drawn and extracted with capacitance only, and every bench that holds data_rx simulates the extracted slice, while the other analog blocks are schematics with estimated pad and wire loads. The Status column is signoff's own, which names the schematic for every bench of the lane configuration, and the Source column says what each bench holds.

@ROWS@

## Power

Energy per bit at tt, from the energy bench with the slow pin low (32 bits at 500 Mb/s) and high (8 bits at 100 Mb/s), in @RUN@. Every block has its own supply source. The sequencer is the stock flow's routed netlist as kit cells, gating cells and timing repair included, with each net's extracted capacitance, from a flow run with an 8-cycle warm-up whose logic cells are those of the timed sequencer. Power is the energy per bit times the bit rate. The bench's clock source, a kit buffer that drives the sequencer's clock port and the three gating cells on it, is printed on its own line and is not part of the lane's total.

@ENERGY@

Static currents at tt flow whatever the bit rate, so the 100 Mb/s mode pays them in every bit. They come from @RUN@. data_rx, phase_buf, data_tx, clock_tx and the sequencer have no bias path, and their leakage was not measured.

@STATIC@

## Not met

@MISSES@

The project's own open items, design targets and finds, from signoff/pending:

@TARGETS@

Attempts at each missed row are recorded in doc/attempts/, and design failures met on the way in doc/failures/.

## Plots

![Three bits of the lane at tt](plots/lane_bits_tt.png)

![Sense margin against the channel capacitance](plots/sense_margin_gap.png)

![Energy by block](plots/energy.png)

![The model's Q against gap and error rate against offset](plots/error_rate.png)

![data_rx layout under its pad](data_rx_layout.png)

The plots are made by `make plots` (scripts/plots.py and scripts/layout_picture.py) from the outputs of the same run and of `make sweeps`. The sense margin against gap comes from the slice bench swept over the channel capacitance at tt, beside the model's worst polarity without noise from the gap sweep. The error rates are the model's Gaussian estimates (doc/sweeps.rst), over 10^6 counted bits a point.
