# Sequencer: the ripple counter's generated clocks in the stock flow

The warm-up counter of the ring sequencer is a ripple counter, each stage clocked by the inverted output of the stage before it, and flow/sequencer.sdc declares each stage's clock with create_generated_clock. Three steps of the stock flow failed on it (`make flow`, 2026-12-24).

The floorplan's check_setup never returned, at 100% of one core for over three minutes. A bare OpenROAD session on 1_synth.odb showed the same with only clk and one generated clock declared, and returned at once with `-master_clock` given. OpenSTA does not return when it has to find the master of a chain of generated clocks itself, so the SDC names each stage's master.

CTS then ended with signal 11 after listing the gated clock nets, on its way to the stages' nets. It is given clk alone (`-clk_nets clk` in CTS_ARGS), whose tree takes in the three gating cells. Each stage's clock net drives one clock pin and needs no tree.

The timing report then showed removal checks on the stages' resets missed by up to 2.27 ns at the fast corner, because a stage's clock arrives several ns after clk's edge at the end of the ripple. A stage's clock comes from the stage before it, which the same reset holds, so no edge of it can come near the release, and the SDC drops the hold check on those resets. The recovery checks stay.

Fix: as above, in flow/sequencer.sdc and flow/config.mk. The flow bench's unclocked count reads 0 of 25 clock pins, and the planted fault that drops the generated clocks is caught with 16.
