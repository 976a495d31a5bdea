Design review
=============

The lane plan was reviewed before circuit design by reading and hand calculation, and a second reading added two cases. Every case below held against the plan and changed it. The table gives the fix and the bench or test that now covers each case. A case whose part is not built yet says so, and the part is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Sense enable was a fixed delay in the middle of the window, while the window's late edge is tied to T/2. At ss_hot with ripple the decision came after sense enable fell.
     - Serious
     - Sense enable follows N2's settling by a short tracking margin, the chain delays are short, and (t_S - t_P + t_D) x 1.6 must stay within T/2.
     - The rows early_margin and late_margin hold lane_fast's margins, minimum over all bits, at 0 ps or more at every corner. The clock bench scales the transmitter's delays by 1.2 either way. The crossing run with split supplies is not run yet.
   * - R2
     - The transmitter released N1 and changed its data before the receiver had decided.
     - Serious
     - phase_buf delays both edges of the transmit phase by t_L and passes d through a latch that is open only in the precharge phase.
     - The rows release_margin and gate_margin at every corner, and the planted fault with the data latch bypassed, which the gate_margin row catches. At tt the receiver decides before the undelayed bit reaches N1, so that fault gives no errors there.
   * - R3
     - A dead clock receiver passed every lane row, because the checker sampled on ck.
     - Serious
     - The checker reads the receiver's registered output (rx_data) on the receiver's own clock (rx_clk), lines each edge up with the bit sent two transmit phases before it, counts exactly 127 bits, and prints 127 minus the matches. A dead clock gives no edge, so no bit matches. The sense margin is a signed minimum with no skipped bits.
     - tests/test_checker.py (known patterns at the three rates, q stuck at either level, q one bit late, q moving after the rx_clk edge, rx_clk stuck, a dropped and a spare edge, floating and unknown q), tests/test_lane_measure.py, and the planted fault with clock_rx's recovered clock (ck_raw) tied low, which prbs_500m_tt catches.
   * - R4
     - With no forwarded clock the clock receiver rests at its trip point, so ck, pc and sae are undefined in reset and idle and toggle under ripple.
     - Serious
     - clock_rx holds ck low, pc high and sae low with no clock. A low-gain copy of the amplifier drives a Schmitt trigger whose hysteresis is about three times the ripple's swing at its input, and two timers on it gate ck, pc and sae once the clock has stayed high or low for 10 ns (ff_hot) to 26 ns (ss_cold). The sequencer sends 256 cycles of clock before the first bit.
     - The clock bench at every corner with no clock (row clock_idle_level), and the clock_stop bench at ss_cold and ff_hot with the clock stopped high and low under 100 mVpp ripple (rows clock_idle_ripple_level, clock_idle_ripple_high_edges and clock_idle_ripple_low_edges). lane_idle at ss_cold and ff_hot, with 200 ns stops high and low in mid-pattern, a 1 us reset and 16 bits compared after the warm-up (rows lane_stop_high_edges, lane_stop_low_edges, lane_reset_edges, lane_stop_levels, lane_stop_timeout and lane_restart_errors). The warm-up is tested in tests/test_sequencer.py. lane_ripple with stops and the 1 um gap are not run.
   * - R5
     - The energy budget counted too few of the sequencer's registers.
     - Serious
     - Registers idle at 500 Mb/s are clock-gated with the kit's gating cell, and the budget was recomputed.
     - The energy bench, which feeds each block from its own supply and prints each block's energy.
   * - R6
     - The simulation budget counted time per run, not the number of runs.
     - Serious
     - The sequencer's clock is a digital source, the energy is taken over 32 bits, the mismatch run has 8 samples, and each bench's run time is recorded.
     - doc/run_times.rst.
   * - R7
     - The input gate capacitance was understated, and a dummy equal to all of C_N2 counted N3's own load twice.
     - Minor
     - 6 fF of gate in the budget, and a dummy of Cc plus the pad's own capacitance (12.5 fF with the kit's TopMetal2 to Metal5 table).
     - The offset bench prints the offset of each sample, whose mean shows a systematic error. The slice bench that prints C_N2 and C_N3 waits for the layout.
   * - R8
     - The clock receiver's droop at 100 Mb/s was three times the stated figure, because R_f sees the whole output-to-input voltage while the output is railed.
     - Minor
     - R_f C_in of about 60 ns at typical, and the droop budgeted against the full voltage across R_f.
     - The clock bench prints the smallest input overdrive at 100 Mb/s at every corner.
   * - R9
     - The sense margin taken at 50% of sense enable included the start of the kickback.
     - Minor
     - The margin is taken at 10% of sense enable's rise.
     - tests/test_lane_measure.py, where one inverted bit must give a negative margin.
   * - R10
     - No bench ran the PRBS7 lane with the extracted slice, and removing the pad load estimate with the schematic still in the lane would have raised the margin from about 204 to 270 mV.
     - Serious
     - Once data_rx is drawn, its layout key puts the extracted slice into every bench that holds data_rx, a missing extraction fails, and the receiving pad's estimated loads leave lane_rx in the same change.
     - Not built yet, because data_rx is not drawn. Until then prbs_500m, prbs_500m_ripple and sense_margin are judged on the schematic with the estimated loads, and the layout is listed in signoff/pending.
   * - R11
     - Data offered while the clock receiver still settled after reset was lost without a sign, and the checker skipped the same bits.
     - Serious
     - The sequencer sends the clock alone for 256 cycles with tx, d and req held low, from a counter that is then clock-gated. The checker compares from the first req, and a stopped clock needs a reset.
     - tests/test_sequencer.py (no req, tx or d in the first 256 cycles at both speeds, the first req within 12 cycles after), and the lane benches, which compare 127 bits from the first req.

   * - R12
     - A zero was decided by the reference device alone, its gate at VDD/2 and then pulled lower by the decision's own kickback. Worst decision, one against zero, 164 against 550 ps at ss_cold, which gave the thin release margin, the errors under ripple and at the 1 um gap.
     - Serious
     - A PMOS pair on N2 and N3, switched on at the precharge release, charges the gates of two assist devices beside the latch, so a zero is decided by a PMOS with VDD/2 plus the step of gate drive. The NMOS StrongARM decides the ones as before.
     - lane_fast prints decision_one_ps and decision_zero_ps, and doc/attempts/sense_decision.md keeps the attempts against the 1.5 ratio. prbs_500m_ripple, and the 1 um row (prbs_500m_1um) at ss_cold and ff_hot.
   * - R13
     - The window margins stayed positive while bits failed, because the decision was read where a sense node passed VDD/2 and not where the SR latch flipped.
     - Serious
     - The decision is the SR latch's set or reset input passing VDD/2, the expected one in each bit, and a bit without it has no figure.
     - tests/test_lane_measure.py, with a shallow, short sense pulse and a set in a zero bit, both of which must give no figure.
   * - R14
     - N2 minus N3 at the precharge release carried up to 8.5 mV of the previous bit at ss_cold.
     - Serious
     - Branch equalisers and a stronger reset in the flip-flop, an N2-N3 equaliser, and a stronger transmitter precharge with its PMOS well at vhalf. The residual is read as pc starts to fall.
     - lane_fast prints precharge_residual_mv, worst bit. Where it still misses 3 mV is listed in signoff/pending with doc/attempts/sense_decision.md.
   * - R15
     - The MIM dummy lies in the shield's layers under the pad, and with N3 on its top plate the pad coupled straight onto N3.
     - Serious
     - VSS on the MIM's top plate and N3 on its bottom plate, with a VSS sheet over it, and N3 never routed on the top metals under the pad.
     - The row pad_n3_coupling of signoff/data_rx.toml (extracted, at most 0.1 fF) and the planted layout fault that moves N3 onto TopMetal1.
   * - R16
     - vhalf.startup_ns read zero at every corner, because the decoupling carries VDD/2 up with the supply.
     - Minor
     - startup_ns is the later of the output staying within 15 mV under the precharge load and the followers' bias within 1%, from the end of the ramp.
     - vhalf_startup, with doc/failures/vhalf-startup-reads-zero.md.
   * - R17
     - A PMOS pair as wide as the NMOS pair could spend the whole sense margin in C_N2.
     - Serious
     - The PMOS pair is 0.8 um2 a side, the NMOS pair 1.2 um2, and the precharge switches 1.5 um.
     - The slice bench prints c_n2_ff on the extracted slice, and sense_margin and slice_sense hold the margin there.
   * - R18
     - The offset bench kept its own pad estimate and swept too little at the pad once C_N2 grew.
     - Minor
     - The estimate left with the drawn slice, and the far plate steps are sized from the extracted C_N2 for about +-60 mV at the pad.
     - offset_sigma on the extracted slice.
   * - R19
     - LVS takes a MIM's top plate first, so the dummy's plate order must be the schematic's too, and a plate swap is not an LVS-clean slip.
     - Minor
     - data_rx.spice has the dummy as vss, n3, and the slice configuration holds the extracted coupling and C_N2 minus C_N3.
     - LVS in signoff/data_rx.toml, the rows pad_n3_coupling and reference_match, and the planted layout fault.
   * - R20
     - Neither an activity detector nor hysteresis alone defines the clock receiver's idle state under ripple or with a clock stopped high.
     - Serious
     - Hysteresis on a low-gain copy of the amplifier, larger than the ripple's swing there, together with two timeouts of 10 to 26 ns that gate ck, pc and sae (R4).
     - As R4.
   * - R21
     - The sequencer could miss 1 GHz at the slow corner. Its path from the slow-mode count through half_end and the phase logic to tx was about three gates after a gated register, about 1.45 ns with setup against the 0.95 ns that a 5% derate leaves.
     - Serious
     - The sequencer is retimed with its ports and their timing unchanged. The end of each half is registered a cycle ahead (half_end_n), the count within a half at 100 Mb/s is a one-hot step, and the warm-up counter is split in two halves with a registered carry and a registered end. req, d and tx take their conditions from registers, so no path has more than two gates and an input inverter between registers. The half and step registers sit behind the gating cell beside the warm-up counter, so the same nine registers clock at 500 Mb/s as before. The energy bench at tt gives the retimed sequencer 0.684 pJ a bit, against 0.708 pJ in the CI rehearsal of 2026-12-23 (run logic_energy).
     - The logic bench (rows logic_failures and logic_reset), which compares the outputs with the port contract over 200,000 cycles of random data, mode changes and resets in mid-bit, and finds no unknown output through reset at either speed. The planted fault that ends the warm-up a cycle early, which logic_failures catches and tests/test_sequencer.py does not. lane_fast and lane_slow at tt on the retimed sequencer and the extracted slice, with no errors at either speed and early and gate margins of 123 and 170 ps at 500 Mb/s (runs logic_lane_fast and logic_lane_slow). The flow bench (rows sequencer_setup, sequencer_hold and sequencer_routing) on the routed sequencer, where each gating cell's enable also comes from a register: setup is -22.5 ps at the slow corner and stays open with its attempts (doc/attempts/sequencer_setup.md), hold is 123.4 ps and routing has no violation. The energy bench still takes the synthesised sequencer, because the routed one with its clock tree reads 2.77 pJ a bit (doc/failures/energy-routed-sequencer.md).
   * - R22
     - The drawn slice decided too late at the slow corners. At ss_cold a one took 401 ps and a zero 590 ps from sense enable, so the transmitter released N1 159 ps before the decision, a zero was held 5 ps before sense enable fell, and 100 mVpp of ripple gave 30 errors. The inner nodes carried 6 to 8 fF of router wiring each, C_N2 had grown to 34.9 fF, and the input devices' gates at VDD/2 leave little drive at ss and -20 C.
     - Serious
     - The tail's source (boost) is taken below VSS at sense enable by a 4 um by 0.9 um NMOS capacitor from sae_b, with a 1 um NMOS holding it at VSS while sae is low. This raises every deciding device's gate drive by about 0.3 V, so the PMOS pair, its tail and the assists were removed, and the core is a plain StrongARM. A MOS capacitor in the core was chosen over a MIM, whose top plate would face the pad and swing at sense enable. The tail's largest gate to source voltage is 1.51 V at ff_hot in the slice bench of the CI rehearsal at 9931e9c, within the model's 1.6 V. The slice is drawn again by hand placement (layout/data_rx.py), with each input finger on its own drain strip, both branches joined on equal bars and the latch mirrored about the pair, and no channel router. Its first hand drawing moved the input offset by -31 mV because the two halves were not drawn alike (doc/failures/data_rx-hand-layout-offset.md). The balanced drawing reads +6.3 mV with no mismatch, listed as offset_systematic. The pad carries 9.35 fF of wiring against the 7 fF aimed at and the latch outputs 3.7 to 3.8 fF against 3 fF, listed as slice_wiring. The dummy is 2.41 um square.
     - The CI rehearsal of 2026-12-23 at 9931e9c, on the extracted hand-placed slice: a one in 167 ps and a zero in 167 ps at ss_cold in lane_fast, release margin 250.3 ps and late margin 505.6 ps at worst (ss_hot), and no errors at the four corners, at the 1 um gap and with 100 mVpp ripple. The rows release_margin, late_margin and prbs_500m_ripple, the slice configuration's SIGNOFF PASS with its sensed difference of 132.0 mV at ss_cold, and offset_sigma (6.26 mV). The slice's coupling bench prints each inner node's extracted wiring. The attempts are in doc/attempts/data_rx_boosted_core.md and doc/attempts/data_rx_compact_core.md.
   * - R23
     - Sense enable follows the receiving die's six-stage delay line, not the data. It rises 295 ps after the transmitter's gate opens at ss_cold and 156 ps at ff_hot, moves by 140 ps from bit to bit under ripple, and with the transmitting die at 1.08 V against 1.32 V at ff_hot the sense margin is 59 mV.
     - Serious
     - clock_rx times sense enable with a kit poly resistor (rppd) discharging a gate capacitor from ck_raw, and a pseudo-NMOS detector whose load is on only in the transmit phase, in place of the six-stage line. Both the RC and the detector's threshold move less with the supply than inverters do, and the threshold is lowest where the transistors are fastest. The clock amplifier is 3 um by 6 um and pc's pull-down 8 um, for an earlier release. The idle monitor's Schmitt trigger was widened, because at ss_cold after start-up the pad's low swing barely cleared its lower threshold and the receiver fell idle for up to 300 ns (doc/failures/clock_rx-timer-idle-dropout.md). Sense enable still follows the receiving die, so with the transmitting die at 1.32 V at ss_cold it comes about 313 ps after N2 settles, listed as sense_enable_tracking. pc now falls faster, so the precharge residual rose to 13.1 mV at ss_cold (precharge_residual).
     - The CI rehearsal of 2026-12-23 at 9931e9c: sense enable 267 to 300 ps after the transmitter's gate opens at the four corners, early margin 115.2 ps at worst (ff_hot) and 114.3 ps with 100 mVpp ripple, and a bit-to-bit spread of about 120 ps under ripple at ss_cold. The crossing runs at both split supplies are in doc/crossings.rst, and the eight attempts in doc/attempts/sense_enable.md. lane_measure prints sae_after_gate_min_ps and sae_after_gate_max_ps (tests/test_sense_delay.py).
   * - R24
     - The checker sampled q at a fixed time, about 1.8 ns after the transmit phase starts, and at ss_hot under ripple counted a right bit as wrong where q crossed at 1.78 ns.
     - Minor
     - lane_rx registers q in a kit flip-flop (sg13g2_dfrbpq_1) on ck's next rising edge, which starts the next transmit phase, and gives rx_data and rx_clk. The checker reads rx_data on rx_clk and has no fixed strobe.
     - The project row register_setup (q's setup to that edge, worst bit, at least 0 ps at every corner, 100 ps aimed), which reads 1028 ps at ss_cold (doc/attempts/register_setup.md). tests/test_checker.py gives the checker a q that moves after the rx_clk edge and expects errors, and tests/test_lane_measure.py holds the setup figure to known answers.
   * - R25
     - The energy row was met only on a sequencer synthesised without its clock tree, whose routed netlist read 1.48 pJ a bit (2.77 pJ for the lane), and the 100 Mb/s mode drew 0.66 mW because the 1 GHz clock reached most registers in every cycle. Setup missed by 22.5 ps at the slow corner.
     - Serious
     - The sequencer is rebuilt (rtl/sequencer.sv, doc/flow.rst). clk reaches three kit gating cells and nothing else. A five-state ring of three registers counts the halves at 100 Mb/s behind its own gating cell and stops at 500 Mb/s. Every other register sits on a gated output clock that ticks in every cycle at 500 Mb/s and in 4 of 10 at 100 Mb/s, or on the warm-up clock, and none has more than one gate or multiplexer before it. The warm-up is a ripple counter on the warm-up clock, which stops when data starts. The flow's clock tree buffers are removed after CTS, because clk drives only the three gating cells, and the energy bench takes the routed netlist with its wiring.
     - The CI rehearsal of 2026-12-24 at 19984d7: sequencer_setup met at 49.5 ps, with its attempts in doc/attempts/sequencer_setup.md, and every lane row met on the new sequencer at every corner. The energy row on the routed netlist, 2.307 pJ a bit with the sequencer at 0.917 pJ, and power_100m, 0.586 mW, are still missed and listed with their attempts (doc/attempts/energy.md). The logic bench, and the planted fault that ends the warm-up after half its cycles.
   * - R26
     - The routed sequencer launched fclk about 127 ps after tx at the slow corner, and no lane bench saw it, because fclk's register also fed the logic.
     - Serious
     - fclk, tx and d leave from sg13g2_dfrbpq_1 registers on the same gated clock, each driving its port alone, and fclk and d have copies for the logic. The output ports carry no port buffer (BUFFER_PORTS_ARGS).
     - The project rows sequencer_output_skew_tx and sequencer_output_skew_d, at most 20 ps, from the flow bench's arrival times at both corners: 0.4 and 0.9 ps in the CI rehearsal of 2026-12-24 at 19984d7, against 127.2 and 91.1 ps before. tests/test_flow_figures.py holds the figures to known answers.
   * - R27
     - A third of the 500 Mb/s power is out of reach at 100 Mb/s with a 1 GHz clock, and the static currents were not listed.
     - Serious
     - The 1 GHz clock runs at 100 Mb/s on the three ring registers, the gating cells and, in 4 of 10 cycles, the output registers. The datasheet lists the static currents per block and names the block that takes the most at each speed.
     - The project row power_100m from the energy bench at 100 Mb/s in CI: 0.586 mW against 0.4 mW in the CI rehearsal of 2026-12-24 at 19984d7, of which the sequencer takes 0.345 mW and the static currents of clock_rx and the two generators about 0.2 mW. Listed in signoff/pending with its attempts.
   * - R28
     - A divided or ripple clock would go untimed, because the flow's report lists only the endpoints that the timer returns.
     - Serious
     - Every register is clocked from clk through a kit gating cell, or by a generated clock that flow/sequencer.sdc declares for each stage of the warm-up counter, and each gating cell's enable is timed against its own clock pin. The flow bench counts the register clock pins that no clock reaches and the endpoints without a check.
     - The project row sequencer_unclocked, 0 of 25 clock pins and 0 endpoints in the CI rehearsal of 2026-12-24 at 19984d7. The planted fault tests/faults/sequencer_ripple_unclocked.patch, which drops the generated clocks and is caught with 16.
   * - R29
     - The energy bench's routed sequencer came from another flow run with a narrower warm-up counter, and had no wiring.
     - Minor
     - The warm-up counter has nine stages in every copy and WARMUP_CYCLES chooses only the tapped stage. flow/keep_warmup.tcl keeps the stages above the tap through the floorplan's removal of dead logic, and scripts/cells_to_spice.py adds each net's extracted capacitance from the same run's SPEF.
     - The energy row, on the 8-cycle copy, which holds the same logic cells as the timed sequencer, with the reset net buffered differently by placement (doc/flow.rst). tests/test_cells_to_spice.py holds the SPEF reading to known answers.
   * - R30
     - The CPU budget tightens with the routed sequencer and a 100 Mb/s energy run.
     - Minor
     - Each new run's time is recorded in doc/run_times.rst.
     - The CI rehearsals of 2026-12-24 at 19984d7, 5bdcbe2 and 6ba1c82, 9,556, 10,285 and 9,963 CPU-seconds of user and system time for the same work, recorded in doc/run_times.rst. The project's item ci_cpu_budget stays listed, because one of the three is over 10,000.

The reviewers also questioned the VDD/2 generator's bias headroom and the precharge switches' gate drive at 1.08 V and -20 C without showing a failure. The lane at ss_cold then showed a related case in the sense flip-flop, whose reference device conducts near threshold at VDD/2, so a zero decided too late. The input pair was widened (doc/failures/data_rx-slow-zero-at-ss-cold.md). The vhalf bench and the lane benches at ss_cold cover all three.
