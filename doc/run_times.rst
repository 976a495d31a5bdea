Run times
=========

Each bench runs as one ngspice process on one thread. The times below are wall-clock seconds of `signoff sim` at one corner on the 8-core development machine, measured on 2026-12-22 while other benches shared the machine, so they are upper figures. All are from the schematic.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - Runs in CI
     - Seconds a run
   * - lane_fast (127 bits at 500 Mb/s after the 256-cycle warm-up)
     - 525 ns
     - 4 corners and 8 mismatch samples
     - 230 to 290
   * - lane, 16 bits at 500 Mb/s after the warm-up (lane_fast's deck cut to 300 ns, plain ngspice)
     - 300 ns
     - none
     - 170
   * - lane_slow (127 bits at 100 Mb/s)
     - 1560 ns
     - 4 corners
     - 216 to 218 at tt
   * - lane_ripple
     - 525 ns
     - 3 corners
     - 253 to 291
   * - offset (30 samples in parallel)
     - 344 ns each
     - 30 samples at tt
     - 136 to 198 for all 30
   * - clock
     - 250 ns and an AC sweep
     - 4 corners
     - 159 to 182 before the idle cases were added; 488 to 504 with them (ss_cold, ff_hot, 2026-12-23, a loaded machine)
   * - lane_idle (two 200 ns clock stops, a 1 us reset, two warm-ups, 16 bits)
     - 2015 ns
     - ss_cold and ff_hot
     - 387 and 437 (2026-12-23, a loaded machine, where lane_fast took 326 and 337)
   * - vhalf
     - about 10 us
     - 4 corners
     - 43 to 62
   * - energy (32 bits, sequencer as kit cells)
     - 88 ns
     - tt
     - 472

lane_idle simulates four times as long as lane_fast but takes about 1.2 to 1.3 times as long, because for 1.4 us of its 2 us only the bench clock moves. A maximum step of 200 ps saved only about a tenth of its run time (366 and 398 s), and ngspice then backed over a co-simulation event, which voids the run, so the deck keeps the 50 ps step of the other lane benches.

The 16-bit run shows that the 256-cycle warm-up costs about as much as 127 bits do, so a lane run is about half warm-up. lane_slow is no slower than lane_fast although it simulates three times as long, because the time between bit edges at 100 Mb/s is cheap.

A whole `.ci/run` in a fresh clone took 1724 s and then 1495 s on 2026-12-22 on 8 cores. The first of these runs spent 23 s on unit tests, 1370 s on every bench at every corner and sample, and 329 s on the two planted faults, each of which reruns the lane. `.ci/run` prints the time of `make test` at the end of its log.
