* lane testbench netlist

.include ../circuits/lane_tx.spice
.include ../circuits/lane_rx.spice

* operating point aid
* At ss_cold the operating point can fail to converge, and 1 Tohm from every node to ground
* lets gmin stepping finish while drawing about 1 pA.
.option rshunt=1e12

* supplies, each die through its own source resistance
vtx tx_source 0 {vddtx}
rtx tx_source vddtx 1
vrx rx_source 0 {vdd}
vripple rx_rippled rx_source pulse({-ripple/2} {ripple/2} {ripple_delay} 200p 200p 3.8n 8n)
rrx rx_rippled vddrx 1

* sequencer and checker in Icarus
* Each deck defines the model digital, the d_cosim netlist of its own digital testbench.
.model clock_osc d_osc cntl_array=[-1 1] freq_array=[{bench_hz} {bench_hz}] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12
.model to_digital adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1e-12 fall_delay=1e-12
.model to_tx dac_bridge out_low=0 out_high={vddtx} t_rise=50p t_fall=50p
.model to_flag dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p

aclock 0 clk clock_osc
vreset reset_n 0 pwl(0 0 4n 0 4.05n {vdd})
vslow slow_pin 0 {slow*vdd}
areset [reset_n slow_pin rx_clk rx_data] [reset_d slow_d rx_clk_d rx_data_d] to_digital
adigital [clk reset_d slow_d rx_clk_d rx_data_d] [fclk_d tx_d d_d expected_d done_d e7 e6 e5 e4 e3 e2 e1 e0] digital
aphases [fclk_d tx_d d_d] [fclk_seq tx_seq d_seq] to_tx
aflags [expected_d done_d e7 e6 e5 e4 e3 e2 e1 e0] [expected done err7 err6 err5 err4 err3 err2 err1 err0] to_flag

* sequencer output cells
xfclk fclk fclk_seq vddtx 0 sg13g2_buf_2
xtx tx tx_seq vddtx 0 sg13g2_buf_2
xd d d_seq vddtx 0 sg13g2_buf_2

* transmitting die
xlanetx fclk tx d data_tx clock_tx vddtx vddtx vddtx vddtx 0 lane_tx

* channel
cchannel_data data_tx data_rx {cgap}
cchannel_clock clock_tx clock_rx {20*cgap}

* receiving die, its register and clock loaded by the receiving logic's kit cells
xlanerx data_rx clock_rx q rx_data rx_clk vddrx vddrx vddrx 0 lane_rx
xdata_load rx_data_b rx_data vddrx 0 sg13g2_inv_1
xclock_load rx_clk_b rx_clk vddrx 0 sg13g2_inv_1
