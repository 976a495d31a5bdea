Crossing runs
=============

The four sign-off corners move process, supply and temperature together, and the passives follow the transistors. The crossing runs take lane_fast, the lane's shortest transistor-level bench, to the combinations in between that the specification's ranges allow. They run outside CI, because each one is a full lane run of five to six minutes, and their results are recorded here.

The runs for the record are not made yet. The table of results below is empty until the lane's circuits are settled, and signoff/pending keeps the row crossing_runs until then.

Cases
-----

.. list-table::
   :header-rows: 1

   * - Case
     - Transistors and temperature
     - Receiving die
     - Transmitting die
     - Passives
   * - split_tx_high
     - ss, -20 C
     - 1.08 V
     - 1.32 V
     - wcs
   * - split_tx_low
     - ff, 85 C
     - 1.32 V
     - 1.08 V
     - bcs
   * - fast_hot_low
     - ff, 85 C
     - 1.08 V
     - 1.08 V
     - bcs
   * - slow_cold_passives_bcs
     - ss, -20 C
     - 1.08 V
     - 1.08 V
     - bcs
   * - fast_hot_passives_wcs
     - ff, 85 C
     - 1.32 V
     - 1.32 V
     - wcs

Every case runs at the 2 um gap (7 fF) without mismatch. The supplies are set with `--at` on a sign-off corner, one name to each `--at`, because a comma in its value makes a sweep. The passives' model corners cannot be set from the command line, so the last two cases take their corners from scripts/crossings.toml, which adds them to the sign-off configuration.

Running them
------------

Run every case, two at a time::

    make crossings

Name some cases to run only those::

    make crossings CASES="split_tx_high passives_wcs"

Each case gets its own folder under build/crossings/, with its log next to it. The figures and row verdicts that each run printed are collected in build/crossings/summary.txt, with the exit status and the run time of each case. The target exits non-zero when a run misses a row or fails to run, and still writes the summary.

Results
-------

.. list-table::
   :header-rows: 1

   * - Case
     - Errors
     - Sense margin (mV)
     - Early, late, release, gate margins (ps)
     - Decision of a one, of a zero (ps)
     - Precharge residual (mV)
   * - split_tx_high
     - not run yet
     -
     -
     -
     -
   * - split_tx_low
     - not run yet
     -
     -
     -
     -
   * - fast_hot_low
     - not run yet
     -
     -
     -
     -
   * - passives_wcs
     - not run yet
     -
     -
     -
     -
   * - passives_bcs
     - not run yet
     -
     -
     -
     -

The figures will come from the schematic of every block, with the run and its date named beside each row.
