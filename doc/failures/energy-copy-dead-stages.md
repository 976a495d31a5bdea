# Energy: the 8-cycle flow run stops at the floorplan on the ring sequencer

`make rtl` routes the sequencer a second time with WARMUP_CYCLES=8 for the energy bench. On the ring sequencer (commit f737018 and later), this run stops in the floorplan step with OpenROAD's signal 11 inside check_setup (flow.log of build/flow_energy, 2026-12-24). The 256-cycle run of `make flow` on the same commit routes and times cleanly.

Cause: with the tap at stage 3, stages 4 to 8 of the warm-up ripple counter drive nothing but each other. The floorplan script of the stock flow calls eliminate_dead_logic, which removes those five registers and their ten nets, although the RTL marks them keep. flow/sequencer.sdc declares a generated clock at each stage's clock pin, and OpenSTA crashes on the clocks whose pins are gone. A bare OpenROAD session on 1_synth.odb of that run shows the same: "Removed 5 unused instances and 10 unused nets", then signal 11 in check_setup, or STA-0374 (empty pins) when the SDC is read after the removal. So the short copy would not match the timed one cell for cell even if it ran.

Fix: flow/keep_warmup.tcl marks the warm-up stages dont_touch in the floorplan's PRE hook, so that eliminate_dead_logic keeps them, and releases them in its POST hook, so that the placer can still buffer the reset net that reaches them. The 8-cycle copy now holds the same cells as the timed sequencer.
