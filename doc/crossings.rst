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

The runs of 2026-12-23 were made in a fresh clone by `make crossings`: the two passives cases at commit 48e55e7 and the other four at 40d89fc, both with the lane's circuits of today and the sequencer before its retiming. The retimed sequencer meets the same port contract in the logic bench. Every lane figure is from the extracted slice, and the clock and vhalf figures from their schematics.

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
     - 119.1
     - 67, 47, -135, 166
     - 347, 559
     - 5.6
   * - split_tx_low
     - 0
     - 59.1 (missed, at least 80)
     - 156, 642, 597, 168
     - 132, 128
     - 4.1
   * - fast_hot_low
     - 0
     - 84.8
     - 126, 505, 412, 168
     - 190, 196
     - 3.6
   * - slow_cold_passives_bcs
     - 0
     - 89.0
     - 180, 3.6, -159, 273
     - 400, 590
     - 9.5
   * - fast_hot_passives_wcs
     - 0
     - 107.2
     - 94, 656, 590, 119
     - 123, 126
     - 2.5

.. list-table:: lane_fast, 1 um gap
   :header-rows: 1

   * - Case
     - Errors
     - Sense margin (mV)
     - Release margin (ps)
   * - split_tx_high
     - 0
     - 197.5
     - -0.3
   * - split_tx_low
     - 0
     - 89.0
     - 603
   * - fast_hot_low
     - 0
     - 138.6
     - 424
   * - slow_cold_passives_bcs
     - 0
     - 146.3
     - -34
   * - fast_hot_passives_wcs
     - 0
     - 170.1
     - 596

.. list-table:: clock and vhalf benches
   :header-rows: 1

   * - Case
     - Phase margin (deg)
     - Start-up (ns)
     - Early and tracking estimates (ps)
     - vhalf settle (mV), start-up (ns)
   * - split_tx_high
     - 74.7
     - 15
     - -62.6, 275.5
     - not run
   * - split_tx_low
     - 95.5
     - 11
     - 69.7, -42.8
     - not run
   * - fast_hot_low
     - 87.7
     - 7
     - 24.8, 78.3
     - 8.6, 105
   * - slow_cold_passives_bcs
     - 72.8
     - 35
     - 23.7, 127.8
     - 6.8, 149
   * - fast_hot_passives_wcs
     - 101.9
     - 0
     - 19.4, 42.1
     - 6.3, 154

Every case passes 127 bits with no error at both gaps. Two rows of the specification are missed at a crossing:

- The sense margin is 59.1 mV with the transmitting die at 1.08 V and the receiving die at 1.32 V, fast and hot, against 80 mV. N2 steps by half the transmitting supply, while the receiver's N2 capacitance is set by its own, so this split gives the smallest step. This case is listed in signoff/pending (crossing_split_supply).
- The release margin, already missed at ss_cold, is -135 ps with the transmitting die at 1.32 V. It is in signoff/pending with its row.

The clock bench's early and tracking figures are its own estimates, which scale the transmitter's measured delays by 1.2 either way. They read -62.6 ps (early, split_tx_high) and -42.8 ps (tracking, split_tx_low), while the lane runs at the same crossings, which time the real edges, read 67 ps of early margin and no error. They stay estimates and gate nothing.
