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
| sequencer | rtl/sequencer.sv | Phases and forwarded clock from a 1 GHz clock, mode pin, 256-cycle warm-up |
| phase_buf | circuits/phase_buf.spice | Launch delay on both edges of tx, non-overlap of precharge and gate, data latch |
| data_tx | circuits/data_tx.spice | Inverter driver, transmission gate to the pad, VDD/2 precharge |
| clock_tx | circuits/clock_tx.spice | Tapered inverters driving the clock pad |
| clock_rx | circuits/clock_rx.spice | Resistive-feedback inverter, inverters, precharge and sense-enable timing, and an idle monitor (low-gain copy of the amplifier, Schmitt trigger, two timeouts) that holds ck low, pc high and sae low with no clock |
| data_rx | circuits/data_rx.spice, layout/data_rx.py | Precharge gates and N2-N3 equaliser, NMOS StrongARM with a PMOS pair that decides zeros through two assists, SR latch, cap_cmim dummy on N3. Drawn under its pad by a KLayout script from the kit's PCells |
| vhalf_gen | circuits/vhalf_gen.spice | Push-pull source followers with replica bias, cap_cmim decoupling |
| lane_tx, lane_rx | circuits/lane_tx.spice, circuits/lane_rx.spice | The two dies, with estimated pad and wire loads except the receiving data pad, which comes with the extracted data_rx |

## Results

Every figure below is from the schematic (no block is drawn yet), with estimated pad and wire loads, in the run of `signoff run signoff/jelpadlink.toml` made on 2026-12-22 by `.ci/run` in a fresh clone. Worst is the worst corner or sample of the row. The lane benches run 127 bits of PRBS7 from the first request after the sequencer's 256-cycle warm-up.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| PRBS7 errors at 500 Mb/s, 2 um gap, tt (prbs_500m_tt) | 0 | 0 | tt | met |
| PRBS7 errors at 500 Mb/s, 2 um gap, every corner (prbs_500m) | 0 | 0 | all four corners | met on the schematic; the extracted slice is not drawn yet |
| PRBS7 errors at 500 Mb/s, 8 mismatch samples (prbs_500m_mismatch) | 0 | 0 | tt | met |
| PRBS7 errors at 100 Mb/s (prbs_100m) | 0 | 0 | all four corners | met |
| PRBS7 errors at 500 Mb/s, 100 mVpp ripple (prbs_500m_ripple) | 0 | 12 | ss_cold | missed (0 at ss_hot and ff_hot) |
| Sense margin at sense enable (sense_margin) | at least 80 mV | 109 mV | ss_cold | met on the schematic |
| Offset sigma, 30 samples (offset_sigma) | at most 10 mV | 7.0 mV | tt | met |
| VDD/2 error at the end of precharge (vhalf_settle) | at most 15 mV | 8.8 mV | ss_hot | met |
| VDD/2 start-up after the supply ramp (vhalf_startup) | at most 1000 ns | 0 ns | all | met; the output tracks the ramp, and the followers' bias settles within 74 ns |
| Clock receiver phase margin (clock_stability) | at least 60 deg | 86.5 deg | ss_hot | met |
| Clock receiver start-up (clock_startup) | at most 1000 ns | 51 ns | ss_cold | met |
| Energy at 500 Mb/s (energy) | at most 2.2 pJ/bit | 1.63 pJ/bit | tt | met |
| Early margin, precharge release to gate opening | at least 0 ps | 92 ps | ff_hot | met |
| Late margin, decision to sense enable falling | at least 0 ps | 163 ps | ss_cold | met |
| Release margin, decision to gate closing | at least 0 ps | 37 ps | ss_cold | met |
| Gate margin, data moves only with the gate closed | at least 0 ps | 115 ps | ff_hot | met |
| Model agreement, sequencer logic and flow rows, slice size | | | | not built yet |

The energy splits by block as follows, at tt and 500 Mb/s over 32 bits, with every joule from transistors and the sequencer as its kit cells.

| Block | pJ/bit |
|---|---|
| sequencer | 0.708 |
| clock_tx | 0.406 |
| phase_buf | 0.168 |
| clock_rx | 0.166 |
| vhalf_gen, transmitting die | 0.062 |
| vhalf_gen, receiving die | 0.061 |
| data_rx | 0.053 |
| data_tx | 0.009 |
| total | 1.633 |

The clock receiver draws 59 to 83 uA over the corners, and its input keeps at least 271 mV of overdrive at 100 Mb/s (ss_cold).

## Set-up

You need the SG13G2 kit under `PDK_ROOT`, ngspice 45, Icarus Verilog, Yosys, Python 3 with pytest, and `signoff`, the sign-off command that this project is judged by and that it needs to run its checks. Only a last line of `SIGNOFF PASS` from `signoff run signoff/jelpadlink.toml` is signed off. Today the run ends in `SIGNOFF OPEN`, because the rows and parts in signoff/pending are not met or not built yet.

    make sim     # the 500 Mb/s lane at the typical corner
    make test    # unit tests, the whole sign-off run and the open items

`make test` prints signoff/pending at its end. The benches are plain ngspice decks in benches/, and the sequencer and checker run in Icarus through ngspice's d_cosim. Design failures met on the way are kept in doc/failures/, the review of the plan in doc/design_review.rst, and the run times of the benches in doc/run_times.rst.
