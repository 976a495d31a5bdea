Crossing runs
=============

The four sign-off corners move process, supply and temperature together, and the passives follow the transistors. The crossing runs take each block's shortest bench to the combinations in between that the specification's ranges allow: lane_fast, which holds every block of the lane with the extracted slice, the clock bench and the vhalf bench. They run outside CI, because each lane case is two full lane runs (the 2 um and the 1 um gap), and their results are recorded here, misses too.

Cases
-----

.. list-table::
   :header-rows: 1

   * - Case
     - Transistors and temperature
     - Receiving die
     - Transmitting die
     - Passives
     - Benches
   * - split_tx_high
     - ss, -20 C
     - 1.08 V
     - 1.32 V
     - wcs
     - lane_fast, clock
   * - split_tx_low
     - ff, 85 C
     - 1.32 V
     - 1.08 V
     - bcs
     - lane_fast, clock
   * - fast_hot_low
     - ff, 85 C
     - 1.08 V
     - 1.08 V
     - bcs
     - lane_fast, clock, vhalf
   * - slow_cold_passives_bcs
     - ss, -20 C
     - 1.08 V
     - 1.08 V
     - bcs
     - lane_fast, clock, vhalf
   * - fast_hot_passives_wcs
     - ff, 85 C
     - 1.32 V
     - 1.32 V
     - wcs
     - lane_fast, clock, vhalf

lane_fast runs at the 2 um gap (7 fF) and at the 1 um gap (14 fF), without mismatch. The supplies are set with `--at` on a sign-off corner, one name to each `--at`, because a comma in its value makes a sweep. vhalf has no transmitting supply, so it runs apart in fast_hot_low with the receiving supply alone. The passives' model corners cannot be set from the command line, so the last two cases take their corners from scripts/crossings.toml, which adds them to the sign-off configuration.

Running them
------------

Run every case, two at a time::

    make crossings

Name some cases to run only those::

    make crossings CASES="split_tx_high fast_hot_passives_wcs"

Each case gets its own folder under build/crossings/, with its log next to it. The figures and row verdicts that each run printed are collected in build/crossings/summary.txt, with the exit status and the run time of each case. The target exits non-zero when a run misses a row or fails to run, and still writes the summary.

Results
-------

The runs of 2026-12-23 were made by `make crossings` at commit 9931e9c, with the hand-placed slice and the sense-enable timer in clock_rx (build/crossings/summary.txt). Every lane figure is from the extracted slice, and the clock and vhalf figures from their schematics.

.. list-table:: lane_fast, 2 um gap
   :header-rows: 1

   * - Case
     - Errors
     - Sense margin (mV)
     - Early, late, release, gate margins (ps)
     - Decision of a one, of a zero (ps)
     - Precharge residual (mV)
   * - split_tx_high
     - 0
     - 153.7
     - 106, 551, 266, 166
     - 160, 165
     - 2.7
   * - split_tx_low
     - 0
     - 125.6
     - 178, 633, 538, 167
     - 79, 77
     - 1.8
   * - fast_hot_low
     - 0
     - 123.5
     - 155, 602, 444, 168
     - 111, 109
     - 4.1
   * - slow_cold_passives_bcs
     - 0
     - 115.9
     - 222, 554, 292, 273
     - 166, 169
     - 13.5
   * - fast_hot_passives_wcs
     - 0
     - 155.9
     - 115, 596, 483, 119
     - 77, 75
     - 2.2

.. list-table:: lane_fast, 1 um gap
   :header-rows: 1

   * - Case
     - Errors
     - Sense margin (mV)
     - Release margin (ps)
   * - split_tx_high
     - 0
     - 246.2
     - 280
   * - split_tx_low
     - 0
     - 196.1
     - 540
   * - fast_hot_low
     - 0
     - 195.8
     - 449
   * - slow_cold_passives_bcs
     - 0
     - 182.0
     - 305
   * - fast_hot_passives_wcs
     - 0
     - 246.1
     - 485

.. list-table:: clock and vhalf benches
   :header-rows: 1

   * - Case
     - Phase margin (deg)
     - Start-up (ns)
     - Early and tracking estimates (ps)
     - vhalf settle (mV), start-up (ns)
   * - split_tx_high
     - 100.4
     - 7
     - 15.2, 260.2
     - not run
   * - split_tx_low
     - 117.8
     - 12
     - 113.3, 59.2
     - not run
   * - fast_hot_low
     - 113.4
     - 5
     - 80.1, 120.3
     - 8.8, 105
   * - slow_cold_passives_bcs
     - 91.0
     - 38
     - 111.3, 91.6
     - 7.1, 149
   * - fast_hot_passives_wcs
     - 120.6
     - 0
     - 63.3, 189.5
     - 6.4, 154

Every case passes 127 bits with no error at both gaps, and every row that these benches print is met at every crossing. The sense margin with the transmitting die at 1.08 V against a receiving die at 1.32 V is 125.6 mV, where the six-stage line gave 59.1 mV, because the timer puts sense enable about 205 ps after the transmitter's gate opens there, after N2 has settled. With the transmitting die at 1.32 V against 1.08 V the early margin is 105.8 ps, against 67 ps before. Sense enable then comes about 400 ps after the gate opens, since the timer follows the receiving die alone (sense_enable_tracking in signoff/pending). The precharge residual reaches 13.5 mV at ss_cold with the best-case passives and 19.6 mV there at the 1 um gap (precharge_residual).

The clock bench's early and tracking figures are its own estimates, which scale the transmitter's measured delays by 1.2 either way. They read 15.2 ps (early, split_tx_high) and 59.2 ps (tracking, split_tx_low), while the lane runs at the same crossings, which time the real edges, read 105.8 ps of early margin and no error. They stay estimates and gate nothing.
