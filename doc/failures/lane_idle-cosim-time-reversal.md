# Clock-stop lane bench: co-simulation time reversal

The first lane_idle deck let ngspice take steps of up to 200 ps (`tran 50p 2015n 0 200p`), since nothing moves while the clock is stopped or reset is held. At ss_cold and ff_hot the log then held `Error: time reversal (...) in Icarus Shim VPI!`: ngspice rejected a step after Icarus had already advanced to its end, and Icarus cannot go back. signoff voids a run whose log holds an ngspice error, so every lane_idle row went unmeasured, although the figures from the waveforms were the same as later.

The deck now uses the 50 ps step of the other lane benches, and the error no longer appears. The larger step had saved only about a tenth of the run time.

These runs were made with `signoff sim signoff/jelpadlink.toml lane_idle --corner ss_cold` and `--corner ff_hot`, on the schematic.
