# Energy bench: d_cosim cannot be rerun after reset

The first way tried to start the receiving clock pad at its steady-state level took the trip point from an `op`, passed the start level to `.ic` through `alterparam`, and ran `reset` before the transient. The reset reloads the circuit, but Icarus refuses a second run of the same VVP image ("This VVP simulation has already run and can not be reused"), so the data source would have stayed idle for the whole transient.

The clock receiver's trip point lies within a few millivolts of vdd/2, so the deck now gives `.ic` as a fixed expression of vdd and vddtx and needs no operating point first. The bench prints the pad's drift over the measured bits (clock_pad_drift_mv) to show that the pad has settled.
