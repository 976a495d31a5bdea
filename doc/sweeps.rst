Error-rate sweeps
=================

The lane model (doc/model.rst) carries the error-rate sweeps over the gap and over the sense flip-flop's offset, which are far too long for transistors. Each point runs 10^6 bits of PRBS7 through the model with Gaussian noise of the measured sigma on every decision, and counts the bits that the SR latch holds wrong, including decisions that come after sense enable's fall. The parameters are those that the model bench measured at the corner on the extracted slice, and they are held fixed along a sweep except for the swept one.

Running them
------------

The sweeps run outside CI::

    make sweeps

The target first runs the model bench at tt and ss_cold (`SWEEP_CORNERS`), each into build/sweeps/bench_CORNER/, and then model/sweeps.py, which writes one table for each sweep and corner (build/sweeps/gap_CORNER.csv and offset_CORNER.csv) and a summary (build/sweeps/summary.txt). The offset sigma is `OFFSET_SIGMA_MV`, 6.3 mV, which is offset_sigma's figure on the extracted slice at tt (30 samples) in the CI rehearsal of 2026-12-23. The same sigma is used at ss_cold, because the offset bench runs its samples at tt only.

The run of 2026-12-23 at commit 9931e9c, on the hand-placed slice, took 242 s (tt) and 215 s (ss_cold) for the sweeps on two threads, after a model bench at each corner.

Extrapolation to 1e-12
----------------------

10^6 bits can count rates down to about 10^-5, so the point where the error rate first passes 10^-12 is found by extrapolation. For each point the model runs once more without noise and gives the worst margin of each polarity. The margin that the flip-flop needs to decide within the window, exp(-(t_window - t0) / tau) from the decision law, is taken off it, and so is the offset for ones, which the offset works against. Divided by the noise sigma this gives Q, and the error rate is taken as::

    BER = (64/127) x 0.5 erfc(Q / sqrt 2)

since only ones (64 of PRBS7's 127 bits) are worked against. BER = 1e-12 at Q = 6.94. The 1e-12 point is where Q falls through 6.94, by linear interpolation between the two points around it. Q is linear in the offset, so the offset figure is exact between sweep points. Along the gap Q is computed at further gaps up to 30 um, without counting, so that the crossing lies between two computed points.

Where the model counted errors, the counted rate is about half of this estimate, because only the ones that follow a one have the worst margin. The estimate is therefore pessimistic by a factor of about 2 in rate, which is about 0.1 in Q.

Offset sweep
------------

The offset is stepped in multiples of 6.3 mV against ones, at the 2 um gap (7 fF). Figures are from the model, on parameters from the extracted hand-placed slice (make sweeps, 2026-12-23, at 9931e9c).

.. list-table:: Offset sweep, tt, noise sigma 4.51 mV
   :header-rows: 1

   * - Offset (sigma)
     - Errors in 10^6 bits
     - Q
     - Estimated rate
   * - 0
     - 0
     - 31.96
     - 9.6e-225
   * - 2
     - 0
     - 29.17
     - 1.2e-187
   * - 4
     - 0
     - 26.38
     - 6.2e-154
   * - 6
     - 0
     - 23.59
     - 1.4e-123
   * - 8
     - 0
     - 20.79
     - 1.2e-96
   * - 10
     - 0
     - 18.00
     - 4.7e-73
   * - 11
     - 0
     - 16.61
     - 1.6e-62
   * - 11.5
     - 0
     - 15.91
     - 1.4e-57
   * - 12
     - 0
     - 15.21
     - 7.5e-53
   * - 12.25
     - 0
     - 14.86
     - 1.5e-50
   * - 12.5
     - 0
     - 14.51
     - 2.5e-48
   * - 12.75
     - 0
     - 14.16
     - 3.8e-46
   * - 13
     - 0
     - 13.82
     - 5.2e-44
   * - 13.5
     - 0
     - 13.12
     - 6.6e-40

.. list-table:: Offset sweep, ss_cold, noise sigma 3.65 mV
   :header-rows: 1

   * - Offset (sigma)
     - Errors in 10^6 bits
     - Q
     - Estimated rate
   * - 0
     - 0
     - 32.89
     - 8.8e-238
   * - 2
     - 0
     - 29.43
     - 5.1e-191
   * - 4
     - 0
     - 25.98
     - 2.0e-149
   * - 6
     - 0
     - 22.53
     - 5.4e-113
   * - 8
     - 0
     - 19.08
     - 9.8e-82
   * - 10
     - 0
     - 15.63
     - 1.2e-55
   * - 11
     - 0
     - 13.90
     - 1.6e-44
   * - 11.5
     - 0
     - 13.04
     - 1.9e-39
   * - 12
     - 0
     - 12.17
     - 1.1e-34
   * - 12.25
     - 0
     - 11.74
     - 2.0e-32
   * - 12.5
     - 0
     - 11.31
     - 3.0e-30
   * - 12.75
     - 0
     - 10.88
     - 3.7e-28
   * - 13
     - 0
     - 10.45
     - 3.8e-26
   * - 13.5
     - 0
     - 9.58
     - 2.4e-22

No point of either sweep had an error in 10^6 bits, and the rate stays below 1e-12 over the whole sweep, up to 13.5 sigma (85 mV) at both corners. The ones' worst margin without offset is 144.3 mV at tt and 120.0 mV at ss_cold,. The model takes the offset about zero, while the hand-placed slice has a systematic offset of about +6.5 mV towards ones (offset_systematic in signoff/pending), which works for ones and against zeros, whose margin is 23 to 25 mV larger.

Gap sweep
---------

The gap sets the channel as a parallel plate, Cc = 14 fF x (1 um / gap), which gives 7 fF at 2 um. Only Cc changes, and N2's own capacitance, the transmitter's swing, the switch charge, the share of N2's step on N3, the kickback and the residual keep their values from the 2 um bench. Every point takes an offset of 3 sigma (18.9 mV) against ones.

.. list-table:: Gap sweep with a 3 sigma offset
   :header-rows: 1

   * - Gap (um)
     - Cc (fF)
     - tt: margin of ones (mV), Q
     - ss_cold: margin of ones (mV), Q
   * - 0.5
     - 28.0
     - 324.5, 67.70
     - 275.0, 70.18
   * - 0.75
     - 18.7
     - 269.9, 55.62
     - 228.1, 57.31
   * - 1.0
     - 14.0
     - 230.7, 46.93
     - 194.3, 48.06
   * - 1.5
     - 9.3
     - 178.0, 35.25
     - 149.0, 35.65
   * - 2.0
     - 7.0
     - 144.3, 27.77
     - 120.0, 27.71
   * - 2.5
     - 5.6
     - 120.8, 22.57
     - 99.9, 22.19
   * - 3.0
     - 4.7
     - 103.5, 18.75
     - 85.1, 18.12

No point from 0.5 to 3 um had an error in 10^6 bits at either corner. With a 3 sigma offset the rate first passes 1e-12 at a gap of 6.44 um at tt (Q 7.64 at 6 um, 4.45 at 8 um) and at 5.77 um at ss_cold (Q 8.91 at 5 um, 6.34 at 6 um). Both lie beyond the 0.5 to 3 um sweep and come from the model's margins alone. The earlier boosted core, drawn in channel-routed rows, reached 6.7 um at tt and 3.9 um at ss_cold, where the decision time set the limit.
