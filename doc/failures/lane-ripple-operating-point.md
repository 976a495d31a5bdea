# Ripple bench: no operating point at ss_cold

The first run of lane_ripple at ss_cold with 100 mV of ripple stopped at time zero with "Transient op failed, timestep too small". Dynamic gmin stepping, true gmin stepping and source stepping all failed, and raising itl1, gminsteps and srcsteps did not help. The same deck converged at ss_cold with 0 or 20 mV of ripple, and lane_fast converged there too.

The ripple source starts at its low level, so the operating point is solved with the receiving supply 50 mV low at -20 C. No single node was found to blame.

The lane benches now set `.option rshunt=1e12` in their shared netlist, because lane_fast failed the same way at ss_cold once the sense flip-flop's input pair was widened, which puts 1 Tohm from every node to ground. Gmin stepping then completes at ss_cold, and the shunts draw about 1 pA, far below anything the lane measures. Setting gmin to 1e-10 worked as well but changes every device.
