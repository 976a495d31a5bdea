Sequencer flow
==============

The sequencer (rtl/sequencer.sv) is synthesised, placed, routed and timed by the stock OpenROAD flow scripts for ihp-sg13g2. The project keeps only its own configuration in flow/, and the flow's scripts and platform are read from ``$FLOW_HOME``, so every run takes the sequencer exactly as rtl/sequencer.sv holds it. Yosys reads the SystemVerilog through read_slang, and the two instances of the kit's gating cell sg13g2_slgcp_1 are kept as they are written.

Running the flow
----------------

You run the whole flow with::

    make flow

The script flow/run.sh empties build/flow/, runs the stock flow to its finish stage on two threads, times the routed design in a separate OpenROAD session and prints three figures. The sign-off bench ``flow`` in signoff/jelpadlink.toml runs the same script in a folder flow/ of its own run folder, so a sign-off run always routes the sequencer afresh and never shares a folder with another run. A missing report, a line of a report that cannot be read or a step of the flow that fails ends the script with a non-zero exit.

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

Both slacks are taken from OpenSTA on the final layout (6_final.odb) with the parasitics that OpenRCX extracts from it (6_final.spef), at the kit's slow Liberty (1.08 V, 125 C) and fast Liberty (1.32 V, -40 C). The rows are judged at the typical corner alone, because the flow times its own corners and no simulation corner bears on them.

The outputs of a run of ``make flow`` are in build/flow/:

.. list-table::
   :header-rows: 1

   * - File
     - Content
   * - flow.log
     - The stock flow's output
   * - report.txt
     - The worst setup slack at the slow corner and the worst hold slack at the fast corner for every endpoint, the unrouted nets and the number of nets checked
   * - report.log
     - The worst setup and hold paths in full, with the clock tree expanded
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

The energy bench takes the routed sequencer. `make rtl` runs the same flow a second time with an 8-cycle warm-up into build/flow_energy, and scripts/cells_to_spice.py writes its 6_final.v as kit cells, clock tree and port buffers included, with each net's total capacitance from the same run's 6_final.spef as a capacitor to ground. Coupling capacitance is lumped to ground on both of its nets, which is exact for an edge whose neighbour holds still. Fill cells hold no logic and are left out.
