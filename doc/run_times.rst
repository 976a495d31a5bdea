Run times
=========

Each bench runs as one ngspice process on one thread. The figures below come from the CI rehearsal of 2026-12-23 at commit ffde6a6: `.ci/run` in a fresh clone of main on the 8-core development machine, with signoff running up to eight simulations at a time. A run's seconds are read from its run folder, from the deck being written to the last file of the run, so they are wall-clock seconds of one thread on a loaded machine. The flow's are its CPU-seconds on two threads. Every bench that holds data_rx simulates the extracted slice, and every simulation uses trapezoidal integration at reltol=3e-4, except the clock bench, which keeps gear integration.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - Runs in CI
     - Seconds a run
     - Seconds in all
   * - lane_fast (127 bits at 500 Mb/s after the 256-cycle warm-up)
     - 525 ns
     - 4 corners at 2 um, ss_cold and ff_hot at 1 um, 8 mismatch samples
     - 285
     - 3,989
   * - lane_slow (127 bits at 100 Mb/s)
     - 1560 ns
     - 4 corners
     - 281
     - 1,124
   * - lane_ripple (100 and 200 mVpp)
     - 525 ns
     - 3 corners, two ripple levels
     - 237
     - 1,423
   * - lane_idle (two 200 ns clock stops, a 1 us reset, two warm-ups, 16 bits)
     - 2015 ns
     - ss_cold and ff_hot
     - 329
     - 659
   * - lane_1g (127 bits at 1 Gb/s from a 2 GHz bench clock)
     - 272 ns
     - tt
     - 185
     - 185
   * - clock (loop gain, start-up, droop and idle state)
     - 250 ns and an AC sweep
     - 4 corners
     - 269
     - 1,077
   * - clock_stop (clock stopped high and low under ripple)
     - 200 ns
     - ss_cold and ff_hot
     - 45
     - 89
   * - offset
     - 344 ns each
     - 30 samples at tt
     - 32
     - 965
   * - vhalf
     - about 11 us
     - 4 corners
     - 61
     - 242
   * - energy (32 bits, sequencer as kit cells)
     - 88 ns
     - tt
     - 354
     - 354
   * - model (block simulations and the model in Icarus)
     - several short decks
     - 4 corners
     - 65
     - 260
   * - logic (the sequencer's RTL in Icarus)
     - 200,000 cycles
     - once
     - 6
     - 6
   * - flow (the stock OpenROAD flow, two threads)
     - none
     - once
     - 100
     - 123
   * - slice (signoff/data_rx.toml)
     - 40 ns
     - 4 corners
     - 19
     - 78
   * - planted faults: clock_rx stuck low and phase_buf latch open (one lane_fast run each), the dummy at half size (model bench at tt with its layout), the early warm-up end (logic), n3 under the pad (data_rx extraction)
     - 
     - tt
     - 
     - 576

The benches, faults and flow add up to about 11,200 CPU-seconds, over the 10,000 that CI may use on a 2-core machine, which stays listed in signoff/pending (ci_cpu_budget) with its attempts in doc/attempts/ci_cpu_budget.md. `make test` took 1,877 s from the first build step to the open list, and the whole `.ci/run` about 31 minutes. On two cores the same work takes about 95 minutes, inside CI's 120.

The 22 lane runs that the locked rows ask for (four corners and eight mismatch samples at 500 Mb/s, four corners at 100 Mb/s, and two ripple levels at three corners) take about 6,000 CPU-seconds of that. The CI rehearsal before the integration change, at commit 3b0dca3, took about 22,400 CPU-seconds, with about 505 s for each lane_fast run and 910 s for each clock run.

lane_idle simulates four times as long as lane_fast but takes only about 1.2 times as long, because for 1.4 us of its 2 us only the bench clock moves. A maximum step of 200 ps saved only about a tenth of its run time, and ngspice then backed over a co-simulation event, which voids the run, so the deck keeps the 50 ps step of the other lane benches.

The logic bench and the flow run once, with no corners. The model bench and its fault run about a minute a corner.

Later rehearsal
---------------

The CI rehearsal of 2026-12-23 at commit 8f1bedf ran the boosted sense core and the receiver's output register. You should read CI's budget from it as the user and system time of `time .ci/run`, which is 10,042 s and 88 s, 10,130 CPU-seconds in all, over the 10,000 that a 2-core machine allows (ci_cpu_budget in signoff/pending). `make test` took 1,842 s and the whole `.ci/run` 30 minutes 42 seconds on 8 cores. The wall-clock seconds of its run folders, read as above, are below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - Seconds in all
   * - lane_fast
     - 14
     - 257
     - 3,600
   * - lane_ripple
     - 6
     - 264
     - 1,586
   * - clock
     - 4
     - 291
     - 1,163
   * - lane_slow
     - 4
     - 232
     - 926
   * - lane_idle
     - 2
     - 348
     - 697
   * - offset
     - 30
     - 21
     - 622
   * - energy
     - 1
     - 412
     - 412
   * - model
     - 4
     - 61
     - 243
   * - lane_1g
     - 1
     - 234
     - 234
   * - vhalf
     - 4
     - 50
     - 199
   * - flow
     - 1
     - 146
     - 146
   * - clock_stop
     - 2
     - 45
     - 89
   * - logic
     - 1
     - 7
     - 7

Rehearsal with the hand-placed slice
------------------------------------

The CI rehearsal of 2026-12-23 at commit 9931e9c ran the hand-placed slice, the sense-enable timer in clock_rx and the offset bench's shorter sweep (113 cycles in place of 169). `time .ci/run` read 11,581 s of user and 98 s of system time, 11,679 CPU-seconds in all, over the 10,000 that a 2-core machine allows (ci_cpu_budget in signoff/pending). `make test` took 2,004 s and the whole `.ci/run` 33 minutes 24 seconds on 8 cores. The wall-clock seconds of its run folders, read from each deck's and log's times, are below. The flow, the logic bench, the model bench and the planted faults are not in the table, and the faults took 296 s.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - Seconds in all
   * - lane_fast
     - 14
     - 310
     - 4,343
   * - lane_ripple
     - 6
     - 297
     - 1,781
   * - lane_slow
     - 4
     - 302
     - 1,208
   * - clock
     - 4
     - 282
     - 1,127
   * - lane_idle
     - 2
     - 411
     - 822
   * - energy
     - 1
     - 452
     - 452
   * - offset
     - 30
     - 13
     - 386
   * - lane_1g
     - 1
     - 231
     - 231
   * - vhalf
     - 4
     - 53
     - 213
   * - clock_stop
     - 2
     - 41
     - 83

Against the rehearsal at 8f1bedf, a lane run takes about a fifth longer (lane_fast 310 s against 257 s, lane_slow 302 s against 232 s), and the offset bench about 240 s less in all.

A second rehearsal at commit 97426cb, the same circuits and benches with newer documents, read 10,460 s of user and 84 s of system time, 10,544 CPU-seconds in all, and `make test` took 1,836 s (30 minutes 36 seconds for the whole `.ci/run`).

Rehearsal with the ring sequencer
---------------------------------

The CI rehearsal of 2026-12-24 at commit 19984d7 ran the ring sequencer, the energy bench on its routed netlist at both bit rates, a second flow run in ``make rtl`` for the energy bench's 8-cycle copy, and the planted fault that drops the warm-up counter's generated clocks. `time .ci/run` read 9,453 s of user and 103 s of system time, 9,556 CPU-seconds in all, under the 10,000 that a 2-core machine allows. `make test` took 1,762 s and the whole `.ci/run` 29 minutes 22 seconds on 8 cores. The wall-clock seconds of its run folders, read from each deck's and log's times, are below. The energy copy's flow run took 60 s in ``make rtl``, and the five planted faults 257 s in all.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - Seconds in all
   * - lane_fast
     - 14
     - 261
     - 3,658
   * - lane_ripple
     - 6
     - 227
     - 1,360
   * - lane_slow
     - 4
     - 227
     - 906
   * - clock
     - 4
     - 191
     - 763
   * - energy (500 Mb/s and 100 Mb/s)
     - 2
     - 369
     - 738
   * - lane_idle
     - 2
     - 345
     - 691
   * - offset
     - 30
     - 10
     - 311
   * - lane_1g
     - 1
     - 173
     - 173
   * - vhalf
     - 4
     - 41
     - 164
   * - model
     - 4
     - 33
     - 131
   * - clock_stop
     - 2
     - 33
     - 67
   * - flow
     - 1
     - 53
     - 53
   * - logic
     - 1
     - 3
     - 3

Every lane run took a sixth to a quarter less wall-clock time than in the rehearsal at 9931e9c, whose lane circuits and benches are the same, so part of the drop in CPU time is the machine's load, not the work. A second rehearsal on 2026-12-24, at 5bdcbe2, whose circuits and benches are the same, read 10,179 s of user and 105 s of system time, 10,285 CPU-seconds in all, with `make test` in 1,849 s and the whole `.ci/run` in 30 minutes 49 seconds. A third, at 6ba1c82, which differs only in documents, read 9,859 s and 104 s, 9,963 CPU-seconds in all, with `make test` in 1,802 s. The same work therefore reads 7% apart on three rehearsals of one day, one of them over 10,000, and ci_cpu_budget stays in signoff/pending.
