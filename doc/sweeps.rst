Error-rate sweeps
=================

The lane model (doc/model.rst) carries the error-rate sweeps over the gap and over the sense flip-flop's offset, which are far too long for transistors. Each point runs 10^6 bits of PRBS7 through the model with Gaussian noise of the measured sigma on every decision, and counts the bits that the SR latch holds wrong, including decisions that come after sense enable's fall. The parameters are those that the model bench measured at the corner on the extracted slice, and they are held fixed along a sweep except for the swept one.

Running them
------------

The sweeps run outside CI::

    make sweeps

The target first runs the model bench at tt and ss_cold (`SWEEP_CORNERS`), each into build/sweeps/bench_CORNER/, and then model/sweeps.py, which writes one table for each sweep and corner (build/sweeps/gap_CORNER.csv and offset_CORNER.csv) and a summary (build/sweeps/summary.txt). The offset sigma is `OFFSET_SIGMA_MV`, 7.5 mV, which is offset_sigma's figure on the extracted slice at tt (30 samples) in the CI rehearsal of 2026-12-23. The same sigma is used at ss_cold, because the offset bench runs its samples at tt only.

The run of 2026-12-23 took 9 min 10 s from start to summary: about 90 s for each model bench and 201 s (tt) and 181 s (ss_cold) for the sweeps, on two threads, with about 18 s for each counted point.

Extrapolation to 1e-12
----------------------

10^6 bits can count rates down to about 10^-5, so the point where the error rate first passes 10^-12 is found by extrapolation. For each point the model runs once more without noise and gives the worst margin of each polarity. The margin that the flip-flop needs to decide within the window, exp(-(t_window - t0) / tau) from the decision law, is taken off it, and so is the offset for ones, which the offset works against. Divided by the noise sigma this gives Q, and the error rate is taken as::

    BER = (64/127) x 0.5 erfc(Q / sqrt 2)

since only ones (64 of PRBS7's 127 bits) are worked against. BER = 1e-12 at Q = 6.94. The 1e-12 point is where Q falls through 6.94, by linear interpolation between the two points around it. Q is linear in the offset, so the offset figure is exact between sweep points. Along the gap Q is computed at further gaps up to 30 um, without counting, so that the crossing lies between two computed points.

Where the model counted errors, the counted rate is about half of this estimate, because only the ones that follow a one have the worst margin. The estimate is therefore pessimistic by a factor of about 2 in rate, which is about 0.1 in Q.

Offset sweep
------------

The offset is stepped in multiples of 7.5 mV against ones, at the 2 um gap (7 fF). Figures are from the model, on parameters from the extracted slice.

.. list-table:: Offset sweep, tt, noise sigma 1.62 mV
   :header-rows: 1

   * - Offset (sigma)
     - Errors in 10^6 bits
     - Q
     - Estimated rate
   * - 0 to 11
     - 0
     - 59.6 to 8.83
     - below 3e-19
   * - 11.5
     - 0
     - 6.52
     - 1.8e-11
   * - 12
     - 3
     - 4.21
     - 6.4e-6
   * - 12.25
     - 280
     - 3.06
     - 5.6e-4
   * - 12.5
     - 7,043
     - 1.90
     - 1.4e-2
   * - 12.75
     - 57,472
     - 0.75
     - 1.1e-1
   * - 13
     - 179,856
     - -0.41
     - 3.3e-1
   * - 13.5
     - 446,001
     - -2.71
     - 5.0e-1

.. list-table:: Offset sweep, ss_cold, noise sigma 0.76 mV
   :header-rows: 1

   * - Offset (sigma)
     - Errors in 10^6 bits
     - Q
     - Estimated rate
   * - 0 to 6
     - 0
     - 72.3 to 26.7
     - below 1e-150
   * - 8
     - 0
     - 6.95
     - 9.3e-13
   * - 10 to 13.5
     - 503,938 (every one)
     - -11.6 to -46.2
     - 0.5

At tt the rate first passes 1e-12 at an offset of 11.4 sigma (86 mV), where the offset has used up the ones' worst margin of 96.9 mV less about 7 sigma of noise. At ss_cold it passes 1e-12 at 8.0 sigma (60 mV). There the limit is the decision time: the decision law gives a one 700 ps only from 20 mV of input up, so with 75 mV of offset every one is decided after sense enable's fall and the latch holds the zero before it. That 20 mV comes from the decision law fitted at 70 and 140 mV, extrapolated.

Gap sweep
---------

The gap sets the channel as a parallel plate, Cc = 14 fF x (1 um / gap), which gives 7 fF at 2 um. Only Cc changes, and N2's own capacitance, the transmitter's swing, the switch charge, the share of N2's step on N3, the kickback and the residual keep their values from the 2 um bench. Every point takes an offset of 3 sigma (22.5 mV) against ones.

.. list-table:: Gap sweep with a 3 sigma offset
   :header-rows: 1

   * - Gap (um)
     - Cc (fF)
     - tt: margin of ones (mV), Q
     - ss_cold: margin of ones (mV), Q
   * - 0.5
     - 28.0
     - 244.4, 136.6
     - 216.5, 229.0
   * - 0.75
     - 18.7
     - 195.0, 106.2
     - 172.9, 171.5
   * - 1.0
     - 14.0
     - 162.2, 86.0
     - 143.8, 133.2
   * - 1.5
     - 9.3
     - 121.3, 60.8
     - 107.4, 85.2
   * - 2.0
     - 7.0
     - 96.9, 45.8
     - 85.6, 56.4
   * - 2.5
     - 5.6
     - 80.6, 35.7
     - 71.0, 37.2
   * - 3.0
     - 4.7
     - 68.9, 28.6
     - 60.6, 23.5

No point from 0.5 to 3 um had an error in 10^6 bits at either corner. With a 3 sigma offset the rate first passes 1e-12 at a gap of 6.7 um at tt (Q 8.79 at 6 um, 3.36 at 8 um) and at 3.9 um at ss_cold (Q 13.2 at 3.5 um, 5.1 at 4 um), where the decision time again sets the limit. Both lie beyond the 0.5 to 3 um sweep and come from the model's margins alone.
