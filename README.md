# jelpadlink

jelpadlink is a contactless chip-to-chip data lane for IHP SG13G2. Two dies are stacked face to face, and a 20 um TopMetal2 mini-pad on each couples through the oxide (7 fF at a 2 um gap, 14 fF at 1 um). The lane carries 500 Mb/s by return-to-VDD/2 signalling into a StrongARM sense flip-flop, with a forwarded clock on a pad twenty times larger. A pin selects 100 Mb/s.

Each bit has a precharge phase and a transmit phase. In the precharge phase both plates of the data pad capacitor and the receiver's reference node are held at VDD/2. In the transmit phase the receiver floats its pad (N2) and reference node (N3), the transmitter drives its pad (N1) to a rail through a transmission gate, and N2 steps by VDD/2 times Cc/(Cc + C_N2). The sense flip-flop compares N2 with N3, which carries a dummy capacitor, and its SR latch holds the bit. The receiver takes all of its timing from the forwarded clock.

## Block diagram

```
 transmitting die                                      receiving die
 +-------------------------------------------+        +--------------------------------------+
 | sequencer --fclk--> phase_buf --> clock_tx | clock  | clock_rx --ck, pc, sae--+            |
 |  (RTL)    --tx----> (t_L, non-  |          |==pad===|  (RF inverter)          |            |
 |           --d-----> overlap,    v          | 140 fF |                         v            |
 |                     latch) --> data_tx ----|==pad===|------------------> data_rx --> q     |
 |                                   ^        |  7 fF  |                     ^   (StrongARM,  |
 |                       vhalf_gen --+        |        |         vhalf_gen --+    SR latch)   |
 +-------------------------------------------+        +--------------------------------------+
```

| Cell | File | Content |
|---|---|---|
| sequencer | rtl/sequencer.sv | Phases and forwarded clock from a 1 GHz clock that reaches only three kit gating cells: a five-state phase ring for 100 Mb/s, gated output registers, the mode pin, and a 256-cycle ripple-counter warm-up. Routed by the stock OpenROAD flow (doc/flow.rst) |
| phase_buf | circuits/phase_buf.spice | Launch delay on both edges of tx, non-overlap of precharge and gate, data latch |
| data_tx | circuits/data_tx.spice | Inverter driver, transmission gate to the pad, VDD/2 precharge |
| clock_tx | circuits/clock_tx.spice | Tapered inverters driving the clock pad |
| clock_rx | circuits/clock_rx.spice | Resistive-feedback inverter, precharge timing, a sense-enable timer (poly resistor into a gate capacitor, threshold detector), and an idle monitor (low-gain copy of the amplifier, Schmitt trigger, two timeouts) that holds ck low, pc high and sae low with no clock |
| data_rx | circuits/data_rx.spice, layout/data_rx.py | Precharge gates and N2-N3 equaliser, NMOS StrongARM whose tail source is taken below VSS at sense enable by a MOS capacitor from sae_b, SR latch, cap_cmim dummy on N3. Placed by hand under its pad by a KLayout script from the kit's PCells |
| vhalf_gen | circuits/vhalf_gen.spice | Push-pull source followers with replica bias, cap_cmim decoupling |
| lane_tx, lane_rx | circuits/lane_tx.spice, circuits/lane_rx.spice | The two dies, with estimated pad and wire loads except the receiving data pad, which comes with the extracted data_rx. lane_rx registers q in a kit flip-flop on ck's next rising edge and gives rx_data and rx_clk |

## Results

The figures below are from the CI rehearsal of 2026-12-24, `.ci/run` in a fresh clone of main at 19984d7, which ran `signoff run` on signoff/data_rx.toml (SIGNOFF PASS) and signoff/jelpadlink.toml (SIGNOFF OPEN). data_rx is drawn (layout/data_rx.py) and every bench that holds it simulates the extracted slice, with capacitance only. The other analog blocks are schematics with estimated pad and wire loads. Worst is the worst corner or sample of the row. The lane benches run 127 bits of PRBS7 from the first request after the sequencer's 256-cycle warm-up. doc/datasheet.md holds every row, generated from the same run by scripts/datasheet.py, with the power at both speeds and the plots.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| PRBS7 errors at 500 Mb/s, 2 um gap (prbs_500m_tt, prbs_500m) | 0 | 0 | all four corners | extracted slice | met |
| PRBS7 errors at 500 Mb/s, 8 mismatch samples (prbs_500m_mismatch) | 0 | 0 | tt | extracted slice | met |
| PRBS7 errors at 500 Mb/s, 1 um gap (prbs_500m_1um, the project's own) | 0 | 0 | ss_cold, ff_hot | extracted slice | met |
| PRBS7 errors at 100 Mb/s (prbs_100m) | 0 | 0 | all four corners | extracted slice | met |
| PRBS7 errors at 500 Mb/s, 100 mVpp ripple (prbs_500m_ripple) | 0 | 0 | ss_cold, ss_hot, ff_hot | extracted slice | met |
| Sense margin at sense enable (sense_margin) | at least 80 mV | 116.7 mV | ss_cold | extracted slice | met |
| Offset sigma, 30 samples (offset_sigma) | at most 10 mV | 6.26 mV | tt | extracted slice | met |
| Slice width and height (slice_width, slice_height) | at most 20 um | 20 um | layout | layout | met |
| VDD/2 error at the end of precharge (vhalf_settle) | at most 15 mV | 9.7 mV | ss_hot | schematic, extracted slice as load | met |
| VDD/2 start-up after the supply ramp (vhalf_startup) | at most 1000 ns | 275 ns | ss_cold | schematic | met |
| Clock receiver phase margin (clock_stability) | at least 60 deg | 100.5 deg | ss_cold | schematic | met |
| Clock receiver start-up (clock_startup) | at most 1000 ns | 58 ns | ss_cold | schematic | met |
| Energy at 500 Mb/s (energy) | at most 2.2 pJ/bit | 2.31 pJ/bit, the sequencer 0.92 | tt | extracted slice, routed sequencer with its wiring | missed, attempts recorded |
| Lane power at 100 Mb/s (power_100m, the project's own) | at most 0.4 mW | 0.586 mW, the sequencer 0.345 | tt | extracted slice, routed sequencer with its wiring | missed, attempts recorded |
| Model against the extracted slice (model_agreement) | at most 10% | 2.4% | ss_hot | model against extracted slice | met |
| Sequencer logic bench and reset test (logic_failures, logic_reset) | 0 | 0 | RTL | Icarus | met |
| Sequencer setup at the slow corner (sequencer_setup) | at least 0 ps | 49.5 ps | routed | OpenSTA with extracted parasitics | met |
| Sequencer hold at the fast corner, routing (sequencer_hold, sequencer_routing) | at least 0 ps, 0 | 124.2 ps, 0 | routed | OpenSTA, detailed router | met |
| Sequencer clock pins without a clock and endpoints without a check (sequencer_unclocked, the project's own) | 0 | 0 of 25 pins | routed | OpenSTA | met |
| fclk against tx and d at their ports (sequencer_output_skew_tx, sequencer_output_skew_d, the project's own) | at most 20 ps | 0.4 ps, 0.9 ps | both flow corners | OpenSTA with extracted parasitics | met |
| Window margins: early, late, release, gate | at least 0 ps | 115.2, 505.7, 250.3, 119.1 ps | ff_hot, ss_hot, ss_hot, ff_hot | extracted slice | met, and 100 ps aimed is met except at 1 Gb/s (listed) |
| Setup of q to the registering rx_clk edge (register_setup, the project's own) | at least 0 ps, 100 ps aimed | 1342.6 ps | ss_hot | extracted slice | met |
| Clock receiver idle and clock-stop rows (clock_idle_*, lane_stop_*, lane_reset_edges, lane_restart_errors) | see signoff/jelpadlink.toml | all met | | schematic, extracted slice | met |
| Stretch: PRBS7 errors at 1 Gb/s (prbs_1g) | 0 | 0 | tt | extracted slice | met |
| Stretch: PRBS7 errors at 500 Mb/s, 200 mVpp ripple | 0 | 2 | ss_cold (0 at ss_hot and ff_hot) | extracted slice | missed |

Rows that are missed, and the project's own open items, are listed with their reasons in signoff/pending, which `make test` prints. The sense flip-flop decides a one in 175 ps and a zero in 173 ps at worst (ss_hot, from sense enable to the SR latch's input; 167 and 167 ps at ss_cold), against 401 and 590 ps before its tail source was boosted and the slice was placed by hand. With 100 mVpp ripple the worst window margins are 114.3 ps (early, ff_hot) and 181.8 ps (release, ss_hot). The hand-placed slice carries a systematic input offset of +6.3 mV with no mismatch, and its pad 9.35 fF of wiring (offset_systematic and slice_wiring in signoff/pending). The crossing runs at the split supplies and passive corners are in doc/crossings.rst.

## Set-up

You need the SG13G2 kit under `PDK_ROOT`, ngspice 45, Icarus Verilog, Yosys, KLayout, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, Python 3 with pytest, and `signoff`, the sign-off command that this project is judged by and that it needs to run its checks. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Today signoff/data_rx.toml ends in `SIGNOFF PASS` and signoff/jelpadlink.toml in `SIGNOFF OPEN`, because the rows in signoff/pending are not met.

    make sim     # the 500 Mb/s lane at the typical corner
    make layout  # the data receiver slice, build/gds/data_rx.gds
    make flow    # the sequencer through the stock flow, build/flow
    make test    # unit tests, both sign-off runs and the open items

These targets run outside CI, and their results are recorded in doc/:

    make crossings  # the lane, clock and vhalf benches at the crossing corners (doc/crossings.rst)
    make sweeps     # the model's error rate against gap and offset (doc/sweeps.rst)
    make plots      # the datasheet's plots from the last sign-off run (needs matplotlib from PyPI)
    make datasheet RUN_NAME="..."  # doc/datasheet.md from doc/datasheet.in.md and the last runs

`make test` prints signoff/pending at its end. The benches are plain ngspice decks in benches/, and the sequencer and checker run in Icarus through ngspice's d_cosim. Design failures met on the way are kept in doc/failures/, attempts at missed targets in doc/attempts/, the review of the plan in doc/design_review.rst, the slice's layout in doc/data_rx_layout.md, the sequencer's flow in doc/flow.rst, the real-number lane model in doc/model.rst and its error-rate sweeps (`make sweeps`) in doc/sweeps.rst, and the run times of the benches in doc/run_times.rst.
