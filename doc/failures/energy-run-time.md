# Energy bench: sequencer kit cells too slow for the full warm-up

The energy bench simulated 340 ns with the sequencer as its kit-cell netlist, so that the 32 measured bits followed the 256-cycle warm-up. At reltol=1e-4 the first 20 ns took 110 s, which put the whole run near half an hour, and it did not finish inside a bench's 30 minutes.

The warm-up counter is clock-gated once it is done, so it never clocks in the measured bits. The Makefile now synthesises the bench's netlist with an 8-cycle warm-up (`read_slang -G WARMUP_CYCLES=8`). Yosys's `chparam` cannot be used for this, because read_slang elaborates the module with its defaults and `chparam` then stops with "Module `sequencer' is used with parameters but is not parametric". Data starts 248 ns earlier, and the window moves by the same amount, so the same 32 PRBS7 bits are measured. The run is 88 ns long and took 472 s at tt.

The receiving clock pad would otherwise still be recentring in the measured bits, so the deck starts it with an initial condition near its steady-state level (see energy-cosim-reset.md).
