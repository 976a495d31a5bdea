Run times
=========

Each bench runs as one ngspice process on one thread. The figures below come from the CI rehearsal of 2026-12-23: `.ci/run` in a fresh clone of main on the 8-core development machine, with signoff running about eight simulations at a time. A run's seconds are read from its run folder, from the deck being written to the last file of the run, so they are wall-clock seconds of one thread on a fully loaded machine. Every bench that holds data_rx simulates the extracted slice.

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
     - 505
     - 7072
   * - lane_slow (127 bits at 100 Mb/s)
     - 1560 ns
     - 4 corners
     - 428
     - 1712
   * - lane_ripple (100 and 200 mVpp)
     - 525 ns
     - 3 corners, two ripple levels
     - 521
     - 3128
   * - lane_idle (two 200 ns clock stops, a 1 us reset, two warm-ups, 16 bits)
     - 2015 ns
     - ss_cold and ff_hot
     - 593
     - 1186
   * - clock (with its idle and clock-stop instances)
     - 250 ns and an AC sweep
     - 4 corners
     - 910
     - 3641
   * - offset
     - 344 ns each
     - 30 samples at tt
     - 103
     - 3088
   * - vhalf
     - about 11 us
     - 4 corners
     - 120
     - 482
   * - energy (32 bits, sequencer as kit cells)
     - 88 ns
     - tt
     - 684
     - 684
   * - slice (signoff/data_rx.toml)
     - 40 ns
     - 4 corners
     - 18
     - 70
   * - model (four slice instances, three data_tx and two noise decks, then the model in Icarus)
     - 39 ns and two .noise sweeps
     - 4 corners
     - 83 to 94
     - about 360
   * - planted faults (clock_rx stuck low, phase_buf latch open), one lane_fast run each
     - 525 ns
     - tt
     - 654
     - 1308
   * - flow (the sequencer through the stock OpenROAD flow, on two threads)
     - none
     - once
     - 98
     - 123

The logic bench runs Icarus, not ngspice, once and with no corners. Its 200,000 cycles of random run and its reset test take about 9 s of one thread (timed alone on the development machine, not in the rehearsal), and its planted fault reruns it once.

The model bench was not in the rehearsal. Its times come from its own runs by `signoff sim` with two benches sharing the machine with other work, and its planted fault (the dummy at half size) reruns it once at tt, in 84 s with its layout and extraction.

The flow's row is not from the rehearsal but from its own run of 2026-12-23 with other jobs on the machine, and gives wall-clock seconds for the run and CPU-seconds of both threads in all. The rehearsal's benches and faults add up to about 22,400 CPU-seconds, over the 10,000 that a 2-core machine allows within CI's 120 minutes. The lane runs cost about 1.5 to 2 times the schematic's, because the extracted slice adds about 170 capacitors and clock_rx gained its idle monitor, and because eight runs share the machine's memory. This is listed in signoff/pending (ci_cpu_budget). The 256-cycle warm-up is about half of each lane run, and the 1 um row, the mismatch samples and the ripple's stretch row are each a full lane run.

lane_idle simulates four times as long as lane_fast but takes about 1.2 to 1.3 times as long, because for 1.4 us of its 2 us only the bench clock moves. A maximum step of 200 ps saved only about a tenth of its run time, and ngspice then backed over a co-simulation event, which voids the run, so the deck keeps the 50 ps step of the other lane benches. The lane decks were also tried with reltol=1e-3: the figures moved by a few ps, but the precharge residual moved by up to 1.2 mV, so the decks keep the project's 1e-4.

`.ci/run` prints the time of `make test` at the end of its log. The rehearsal ran for about 3,700 s (62 minutes) from clone to verdict. Its clock_rx_stuck_low fault was not caught, because the patch still tied the ck port, which no longer times pc and sae, so the patch was moved to ck_raw and the faults were rerun alone.
