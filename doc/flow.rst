Sequencer flow
==============

The sequencer (rtl/sequencer.sv) is synthesised, placed, routed and timed by the stock OpenROAD flow scripts for ihp-sg13g2. The project keeps only its own configuration in flow/, and the flow's scripts and platform are read from ``$FLOW_HOME``, so every run takes the sequencer exactly as rtl/sequencer.sv holds it. Yosys reads the SystemVerilog through read_slang, and the two instances of the kit's gating cell sg13g2_slgcp_1 are kept as they are written.

Sequencer design
----------------

clk reaches three kit gating cells (sg13g2_slgcp_1) and nothing else. Every register sits behind one of them, or on a stage of the warm-up counter whose clock flow/sequencer.sdc declares as generated, and every register has at most one gate or multiplexer in front of it. The gating cells' enables come from registers through at most one gate and are timed against each cell's own clock pin.

.. list-table::
   :header-rows: 1

   * - Clock
     - Enable
     - Registers
     - Ticks at 500 Mb/s
     - Ticks at 100 Mb/s
   * - clk_out
     - ring_a or 500 Mb/s mode
     - fclk_port, tx_port, d_port, their logic copies fclk_logic and d_logic, req, meta, mode
     - every cycle
     - 4 of 10 cycles
   * - clk_ring
     - 100 Mb/s mode
     - phase_a, phase_b, phase_c (a five-state ring, 000, 001, 011, 110, 100)
     - never
     - every cycle
   * - clk_warmup
     - until the first data bit
     - reset synchroniser, warm-up counter's first stage, its two-register end synchroniser, first_bit
     - warm-up only
     - warm-up only
   * - warmup_1 to warmup_8
     - generated, each the stage before divided by 2
     - one stage of the ripple counter each
     - warm-up only
     - warm-up only

fclk, tx and d leave from sg13g2_dfrbpq_1 registers on clk_out that drive their ports alone, so they reach phase_buf within a few ps of each other. The ring stops at 000 at 500 Mb/s, where a 100 Mb/s bit starts. At 100 Mb/s clk_out ticks on the edges that start cycles 4, 5, 9 and 10 of a bit, where ring_a is high, and the one edge among them with ring_b high (cycle 9) raises req and holds fclk. The mode pin is sampled at each bit boundary and applied at the next. The warm-up counter has nine stages in every copy, and WARMUP_CYCLES chooses only the stage that ends the warm-up, so the energy bench's 8-cycle copy holds the same logic cells as the timed 256-cycle sequencer.

Running the flow
----------------

You run the whole flow with::

    make flow

The script flow/run.sh empties build/flow/, runs the stock flow to its finish stage on two threads, times the routed design in a separate OpenROAD session and prints six figures. The sign-off bench ``flow`` in signoff/jelpadlink.toml runs the same script in a folder flow/ of its own run folder, so a sign-off run always routes the sequencer afresh and never shares a folder with another run. A missing report, a line of a report that cannot be read or a step of the flow that fails ends the script with a non-zero exit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Row
   * - setup_slack_ps
     - Worst setup, recovery or gating slack at the slow corner
     - sequencer_setup, at least 0 ps
   * - hold_slack_ps
     - Worst hold, removal or gating slack at the fast corner
     - sequencer_hold, at least 0 ps
   * - violations
     - Detailed routing violations plus signal nets without a wire
     - sequencer_routing, at most 0
   * - unclocked
     - Register clock pins that no clock reaches plus endpoints without a timing check
     - sequencer_unclocked, at most 0
   * - fclk_tx_skew_ps
     - Largest difference between the arrival times of fclk and tx at their ports
     - sequencer_output_skew_tx, at most 20 ps
   * - fclk_d_skew_ps
     - Largest difference between the arrival times of fclk and d at their ports
     - sequencer_output_skew_d, at most 20 ps

Both slacks are taken from OpenSTA on the final layout (6_final.odb) with the parasitics that OpenRCX extracts from it (6_final.spef), at the kit's slow Liberty (1.08 V, 125 C) and fast Liberty (1.32 V, -40 C). The rows are judged at the typical corner alone, because the flow times its own corners and no simulation corner bears on them.

The clock checks are OpenSTA's own, from the same session. A register on a divided clock that flow/sequencer.sdc does not declare with create_generated_clock has no clock at its clock pin, and its data pin has no timing check, so it adds to unclocked twice. This OpenSTA also lists as unconstrained an endpoint that only a set_max_delay from an input without an input delay reaches (the first register of the mode pin's synchroniser), although that path is timed. Such a pin is written to report.txt as path_delay and printed, but not counted.

The skews compare the ports that phase_buf takes, at the kit's slow Liberty on the latest paths and at the fast Liberty on the earliest ones. Each rising or falling edge of tx and d is compared with fclk's edge of the same direction, so the difference between a register's own rise and fall is left out. The figure is the largest difference of either sign over both corners and both edges, and the script prints each corner's arrivals and signed differences (fclk minus tx, fclk minus d) as it runs.

The outputs of a run of ``make flow`` are in build/flow/:

.. list-table::
   :header-rows: 1

   * - File
     - Content
   * - flow.log
     - The stock flow's output
   * - report.txt
     - The worst setup slack at the slow corner and the worst hold slack at the fast corner for every endpoint, the arrival times of fclk, tx and d, the unclocked pins and unconstrained endpoints by name with their counts, the unrouted nets and the number of nets checked
   * - report.log
     - The worst setup and hold paths in full, with the clock tree expanded, and the cell that drives each output port
   * - reports/ihp-sg13g2/sequencer/base/5_route_drc.rpt
     - The detailed router's violations, empty when it has none
   * - results/ihp-sg13g2/sequencer/base/
     - The flow's netlists, databases, SPEF and GDS

Constraints
-----------

flow/sequencer.sdc is read at every step of the flow and again by the timing session. Port delays count from the mean clock arrival at the registers once the clock tree is built, so they follow the tree.

.. list-table::
   :header-rows: 1

   * - Port or item
     - Constraint
     - Reason
   * - clk
     - 1 GHz, driven by sg13g2_buf_4
     - The bench clock, twice the bit rate at 500 Mb/s
   * - Every cell and net delay
     - Derated by 0.95 early and 1.05 late
     - The specification's 5% derate
   * - din
     - Input delay 0.10 ns minimum, 0.40 ns maximum
     - A register of the bench on the same clock
   * - rst_n, slow
     - At most 1.0 ns to their first register, no hold check
     - Asynchronous, each met by a two-register synchroniser
   * - fclk, tx, d, req
     - Output delay 0 ns minimum, 0.20 ns maximum, 5 fF load
     - phase_buf, whose largest input (fclk) is about 3 um of gate, and the bench's pattern register
   * - warmup_1 to warmup_8
     - Generated clocks, each the stage before divided by 2, with its master named
     - The ripple counter's stages are clocked by the stage before them. OpenSTA does not return when it has to find the master of a chain of generated clocks itself
   * - warmup_sample, D pin
     - At most 1.0 ns from the counter's tap, no hold check
     - The tap settles several ns after its edge at the slow corner and is sampled as asynchronous
   * - warmup_1 to warmup_8, RESET_B
     - No hold check
     - A stage's clock comes from the stage before it, which the same reset holds, so no clock edge comes near the release

Flow settings
-------------

flow/config.mk sets the flow's variables. The settings below differ from the platform's defaults.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - CORNERS
     - slow fast
     - The flow repairs setup at the slow corner and hold at the fast one in the same session
   * - BUFFER_PORTS_ARGS
     - -inputs
     - phase_buf buffers fclk, tx and d itself, and a port buffer on each would add skew between them
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 30%, 0.60
     - A die of 108 um square, whose 17.5 um margin holds the platform's core ring, and that routes in three iterations
   * - PRE_FLOORPLAN_TCL, POST_FLOORPLAN_TCL
     - flow/keep_warmup.tcl
     - Marks the warm-up stages dont_touch through the floorplan's removal of dead logic and releases them after it, so that the 8-cycle copy keeps the stages above its tap
   * - CTS_ARGS
     - clk alone, clusters of 8, 100 um between buffers
     - CTS crashes on the warm-up counter's generated clocks, and each of their nets drives one clock pin
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, flow/post_cts.tcl
     - The script removes the clock tree's buffers, so that clk drives its three gating cells straight from the port, because each sg13g2_buf_4 of the tree costs about 40 uW at 1 GHz. It then reads the port delays again and repairs timing
   * - HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN
     - 50 ps, 20 ps
     - Margin for the change from the flow's estimated parasitics to the extracted ones
   * - MAKE_TRACKS
     - flow/tracks.tcl
     - Tracks on Metal1 to Metal5 at 0.48 um in x and 0.42 um in y, on the cells' grid, which the platform's tracks miss
   * - FASTROUTE_TCL
     - flow/fastroute.tcl
     - A layer adjustment of 0.3, which shortens routing
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - No decap cells among the fillers

The flow's own ``make lvs`` fails as installed, so it is not run, and the sequencer's layout is not used elsewhere in the project.

Results
-------

The figures below come from `make flow` of 2026-12-24 on the ring sequencer (commit 2194658), on the routed layout with its extracted parasitics. The run took about 50 s of wall-clock time on two threads, and the same RTL gave the same figures on every run. The CI run's own figures are in the README.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Worst endpoint
     - Status
   * - sequencer_setup
     - at least 0 ps
     - 49.5 ps
     - meta, D pin
     - met
   * - sequencer_hold
     - at least 0 ps
     - 124.2 ps
     - warmup_8, D pin
     - met
   * - sequencer_routing
     - at most 0
     - 0
     -
     - met
   * - sequencer_unclocked
     - at most 0
     - 0 of 25 register clock pins, 0 endpoints
     -
     - met
   * - sequencer_output_skew_tx, sequencer_output_skew_d
     - at most 20 ps
     - 0.4 ps, 0.9 ps
     -
     - met

The earlier sequencer missed setup by 22.5 ps at half_end_n, three gates after a register on a tree of fifteen buffers, and left fclk 127 ps after tx at the slow corner, because fclk's register also fed the logic. The attempts are in doc/attempts/sequencer_setup.md. On the ring sequencer the worst paths are the mode pin's registers, whose four-input multiplexer decodes the bit boundary, and the output gating cell's enable, whose clock pin sits a gating cell's delay ahead of the registers that launch it.

The planted fault tests/faults/sequencer_ripple_unclocked.patch drops the counter's generated clocks, and the flow bench then counts 8 unclocked clock pins and 8 data pins without a check (unclocked = 16, run of 2026-12-24 on a patched copy).

The energy bench takes the routed sequencer. `make rtl` runs the same flow a second time with an 8-cycle warm-up into build/flow_energy, and scripts/cells_to_spice.py writes its 6_final.v as kit cells, gating cells, input port buffers and timing repair included, with each net's total capacitance from the same run's 6_final.spef as a capacitor to ground. Coupling capacitance is lumped to ground on both of its nets, which is exact for an edge whose neighbour holds still. Fill cells hold no logic and are left out.

The two runs of commit 2194658 hold the same logic cells: 15 sg13g2_dfrbp_1, 7 sg13g2_dfrbpq_1, 3 sg13g2_dfrbpq_2, 3 sg13g2_slgcp_1, 2 sg13g2_mux4_1, 2 sg13g2_mux2_1 and one each of sg13g2_xnor2_1, sg13g2_nand2_2, sg13g2_nor2_1, sg13g2_or2_1 and sg13g2_inv_2, with 3 tie-high and 3 tie-low cells. Both have the same three input buffers. The placer's repair buffers the reset net rst_sync_n differently in each placement, with three buffers in the timed run and four in the 8-cycle copy, and that net switches only at reset.
