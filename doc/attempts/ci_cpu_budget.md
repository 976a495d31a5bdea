# ci_cpu_budget: attempts

The benches, faults and flow of a whole CI run must add up to under 10,000 CPU-seconds, so that CI finishes within 120 minutes on a 2-core machine. The CI rehearsal of 2026-12-23 (`.ci/run` in a fresh clone of main at 3b0dca3) added up to about 22,400 CPU-seconds, and lane runs were about two thirds of that (doc/run_times.rst).

A lane run's cost is almost all device evaluation. The rusage of one lane_fast run at tt, run alone with gear integration and reltol=1e-4, read 522 s in all, of which 470 s were matrix loads, over 101,681 accepted and 41,620 rejected time points (about 5 ps a step). The same run took about 570 s with eight simulations sharing the machine, so loading the machine costs little.

## Simulator settings

Each row below is one lane_fast run on the extracted slice, with seven or eight runs sharing the 8-core machine, from the run folders of the rehearsal with only the option changed. The figures are compared with the rehearsal's own run at the same corner.

| Attempt | Setting | ss_cold run | tt run | Largest change in a figure | Taken |
|---|---|---|---|---|---|
| 0 | gear, reltol=1e-4 (the rehearsal) | 570 s | 522 s alone | none | until this change |
| 1 | gear, reltol=1e-3 | 289 s | 317 s | late margin at ss_cold from 6.1 to 0.0 ps, precharge residual from 9.24 to 9.97 mV | no |
| 2 | gear, reltol=3e-4 | 412 s | 461 s | late margin at ss_cold from 6.1 to 4.1 ps | no |
| 3 | trapezoidal, reltol=1e-4 | 433 s | 488 s | 1.0 ps and 0.1 mV at each of the four corners, the 1 um gap at ss_cold and mismatch sample 5 | no |
| 4 | trapezoidal, reltol=3e-4 | 355 s | 384 s | 0.7 ps and 0.15 mV at ss_cold and tt | yes |
| 5 | gear, reltol=1e-4, checker flags with 100 ps edges in place of 10 ps | 573 s | not run | none, with the same number of iterations | no |
| 6 | gear, reltol=1e-4, 128-cycle warm-up in the bench's sequencer | not run | 498 s for 397 ns | not compared | no |

The kit's tool notes recommend gear integration against "timestep too small" stops. None of the eleven trapezoidal runs above stopped, and neither did any run of the CI rehearsal that followed, at commit ffde6a6, which used attempt 4 for every bench but the clock bench. That bench took over half as long again with trapezoidal integration (more than 14 minutes against under 10 at ss_cold and ff_hot, with other runs sharing the machine), so its deck keeps gear integration at reltol=3e-4.

Attempt 6 shortens the simulated time by a quarter but saves only 17%, because the warm-up's clock-only cycles cost nearly as much as data bits. The recovered clock's phase is then still about 6 ps from its final value at the first bit, so the bench would no longer run the product's warm-up, and it was not taken.

## Benches

| Bench | Change | Before | After |
|---|---|---|---|
| clock | Clock stops under ripple moved to the bench clock_stop, which runs at ss_cold and ff_hot only. The open-loop halves of the AC run lost their data_rx loads, which lie after the loop. | 910 s a corner | 580 s a corner, clock_stop 154 s, both at ss_cold with gear and reltol=1e-4 |
| offset | Maximum step of 20 ps in place of 5 ps | 120 s a sample | 54 s a sample, offsets within +0.13 to +0.17 mV of the 5 ps runs in samples 1 to 3 |

## Result

The CI rehearsal at ffde6a6 adds up to about 11,200 CPU-seconds, with about 285 s for a lane_fast run, 269 s for a clock run and 32 s for an offset sample (doc/run_times.rst). Its figures stayed within about 1 ps and 0.2 mV of the rehearsal before, except the 100 mVpp ripple row at ss_hot, which gave 1 error where it gave none before, at a corner where the row sits at its edge. The 22 lane runs that the locked rows ask for take about 6,000 CPU-seconds of the total, so settings and trims alone do not reach 10,000, and the item stays in signoff/pending with 11,200 as its best figure. On two cores the rehearsal's work takes about 95 minutes, inside CI's 120.

## Measured as the run's CPU time

From the CI rehearsal of 2026-12-23 at commit 8f1bedf the budget is read as the user and system time of `time .ci/run` in a fresh clone of main on the 8-core machine, not as the sum of the run folders' wall-clock seconds, which overstates it on a loaded machine.

| Attempt | Change | User time | System time | In all | Result |
|---|---|---|---|---|---|
| 7 | The boosted sense core (fewer devices in the extracted slice), the receiver's output register in every lane bench, and lane_idle 5 ns longer | 10,042 s | 88 s | 10,130 s | 1.3% over 10,000. `make test` took 1,842 s of wall-clock time. The item stays open. |
| 8 | The offset bench's sweep cut from 169 to 113 cycles (+-40 mV in 0.7 mV steps, read the same offset sigma, 7.78 mV, on the earlier slice), with the hand-placed slice and the sense-enable timer in clock_rx, at 9931e9c | 11,581 s | 98 s | 11,679 s | 17% over 10,000. The offset bench took 386 s in all against 622 s, but every lane run took longer. `make test` took 2,004 s of wall-clock time. The item stays open. |
| 9 | The ring sequencer, with the energy bench at both speeds (two runs in place of one), a second flow run for the energy bench's copy, and a fifth planted fault (one more flow run), at 19984d7 on 2026-12-24 | 9,453 s | 103 s | 9,556 s | 4.4% under 10,000. `make test` took 1,762 s of wall-clock time. The energy runs took about 369 s each against 452 s for the one run before, and the lane runs took a sixth to a quarter less than at 9931e9c (lane_fast 261 s against 310 s), with no change to the lane's circuits or benches. The item stays listed until a second rehearsal holds it. |
| 10 | The same circuits and benches as 9, at 5bdcbe2 on 2026-12-24, which differs only in documents and a comment | 10,179 s | 105 s | 10,285 s | 2.8% over 10,000. `make test` took 1,849 s. |
| 10a | The same again, at 6ba1c82 on 2026-12-24, which differs from 5bdcbe2 only in documents | 9,859 s | 104 s | 9,963 s | 0.4% under 10,000. `make test` took 1,802 s. Three rehearsals of one day read 9,556 to 10,285 CPU-seconds for the same work, and the item stays open. |

The lane runs of attempt 8 took about a fifth longer than at 8f1bedf. Three lane_fast runs at tt with the 2 um gap, one for each set of circuits, side by side on the same loaded machine on 2026-12-23, took 318 s of user time with the circuits of 4390d31 (the channel-routed slice and the six-stage line), 339 s with that slice and the sense-enable timer, and 334 s with the hand-placed slice and the timer. The timer and its wider devices therefore cost about 6%, and the hand-placed slice saves about 1.5%. The rest of the difference between the two rehearsals, which ran on the same 8-core machine on the same day, is not explained by the circuits, so a rehearsal's CPU time varies by several percent from run to run.

A second rehearsal on 2026-12-23, at 97426cb, which differs from 9931e9c only in documents, plots and a comment, read 10,460 s of user and 84 s of system time, 10,544 CPU-seconds in all, with `make test` in 1,836 s. The same work therefore reads about 10% apart on two rehearsals of one day, and both are over 10,000.
