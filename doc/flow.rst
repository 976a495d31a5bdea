Sequencer flow
==============

The sequencer (rtl/sequencer.sv) is synthesised, placed, routed and timed by the stock OpenROAD flow scripts for ihp-sg13g2. The project keeps only its own configuration in flow/, and the flow's scripts and platform are read from ``$FLOW_HOME``, so every run takes the sequencer exactly as rtl/sequencer.sv holds it. Yosys reads the SystemVerilog through read_slang, and the two instances of the kit's gating cell sg13g2_slgcp_1 are kept as they are written.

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
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - The kit's Liberty limits every fanout to 8, clock nets too
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, flow/post_cts.tcl
     - The port delays are read again against the built tree before timing repair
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

The figures below come from `make flow` of 2026-12-23 on the retimed sequencer with registered gating-cell enables (commit dc93e1e). They are taken from the routed layout with its extracted parasitics. The run took 86 s of wall-clock time on two threads with other jobs sharing the machine, and the same RTL gave the same figures on every run. The CI run's own figures are in the README.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Worst endpoint
     - Status
   * - sequencer_setup
     - at least 0 ps
     - -22.5 ps
     - half_end_n, D pin
     - missed
   * - sequencer_hold
     - at least 0 ps
     - 123.4 ps
     - slow_sync, D pin
     - met
   * - sequencer_routing
     - at most 0
     - 0
     -
     - met

The first sequencer missed setup by 435.5 ps, through four gates of the warm-up counter behind a gating cell (doc/failures/sequencer-setup-slow.md). After the retiming, the worst paths were the gating cells' enables, because each gating cell's clock pin sits near the root of the tree, at about 0.27 ns of insertion delay at the slow corner, while the registers sit at about 0.70 ns, so an enable has about 0.57 ns, less the clock to output and the cell's setup. Each enable now comes straight from a register. The remaining paths, into half_end_n and req, have three gates after a clock to output of about 0.35 ns. The attempts are in doc/attempts/sequencer_setup.md, and the row stays in signoff/pending.

The clock and skew figures were first read on 2026-12-24 from the sequencer of commit 56554b3, on the routed layout with its extracted parasitics. The first row below is the layout of `make flow` at that commit, with a port buffer on every port, timed again by the new flow/report.tcl. The second is `make flow` at commit 47ea46c, which leaves the output ports unbuffered. Every register clock pin has a clock and every endpoint a timing check in both. fclk leaves after tx and d at both corners, because fclk's register also feeds the sequencer's own logic. Without the port buffers, tx and d are driven by their registers, while the placer's repair put an sg13g2_buf_1 between fclk's register and its port, so the skew grew.

.. list-table::
   :header-rows: 1

   * - Output ports
     - setup_slack_ps
     - hold_slack_ps
     - unclocked
     - fclk_tx_skew_ps
     - fclk_d_skew_ps
   * - Buffered
     - -22.5
     - 123.4
     - 0
     - 127.2 (slow), 47.0 (fast)
     - 91.1 (slow), 34.2 (fast)
   * - Unbuffered
     - -3.9
     - 98.4
     - 0
     - 207.8 (slow), 77.9 (fast)
     - 186.1 (slow), 69.0 (fast)

The energy bench takes the routed sequencer. `make rtl` runs the same flow a second time with an 8-cycle warm-up into build/flow_energy, and scripts/cells_to_spice.py writes its 6_final.v as kit cells, clock tree and input port buffers included, with each net's total capacitance from the same run's 6_final.spef as a capacitor to ground. Coupling capacitance is lumped to ground on both of its nets, which is exact for an edge whose neighbour holds still. Fill cells hold no logic and are left out.
