* lane_rx

.subckt lane_rx data_pad clock_pad q rx_data rx_clk vdd_clock vdd_data vdd_gen vss

xclock clock_pad ck pc sae vdd_clock vss clock_rx
xdata data_pad vhalf pc sae q vdd_data vss data_rx
xgen vhalf vdd_gen vss vhalf_gen

* output register
* q is taken on the rising ck that starts the next transmit phase, the first rising edge after
* its decision at every rate, and q holds until the next decision, which comes only after sense
* enable has risen in that phase. The flip-flop is clocked from rx_clk, so that it and the
* receiving logic see the same edge.
xclock_out rx_clk ck vdd_clock vss sg13g2_buf_2  ; drives the register and the receiving logic's clock pin
xregister rx_data rx_clk q vdd_data vdd_data vss sg13g2_dfrbpq_1  ; smallest kit register with a Q output, reset tied off

* estimated clock pad and wire loads, the data pad being in the drawn data_rx
cclock_shield clock_pad vss 65f  $ estimate: 8000 um2 of TopMetal2 over Metal5 at 6.4 aF/um2, plus 358 um of edge at 37 aF/um
cwire_pc pc vss 2f  $ estimate: clock_rx to the slice
cwire_sae sae vss 2f  $ estimate
cwire_vhalf vhalf vss 2f  $ estimate
cwire_ck rx_clk vss 2f  $ estimate: buffer to the register
cwire_q q vss 1f  $ estimate: SR latch to the register

.ends lane_rx
