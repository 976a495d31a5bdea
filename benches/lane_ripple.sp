lane_ripple: 127-bit PRBS7 at 500 Mb/s, 125 MHz ripple on the receiving supply

* ripple edge timing
* Transmit phases start 0.7 ns past a multiple of 8 ns, so each 200 ps ripple edge falls in the same
* phase of every other bit. The receiver's sense window (precharge release to decision) runs from
* 0.49 to 1.07 ns after the transmit edge at ss_hot and from 0.22 to 0.52 ns at ff_hot, so the delay
* follows the supply and centres the edge in the window at each end.
.param cgap=7f ripple=0.1 slow=0 bench_hz=1e9
.param ripple_delay={vdd > 1.2 ? 0.98n : 1.4n}
.model digital d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lane_digital.vvp"] delay=100e-12
.include lane_common.spice

.control
set num_threads=1
save tx vddrx data_rx xlanerx.xdata.n3 xlanerx.sae xlanerx.pc xlanerx.ck xlanerx.xdata.sa_p xlanerx.xdata.sa_n xlanerx.xdata.set xlanerx.xdata.reset q rx_clk rx_data xlanetx.en xlanetx.d_out expected done err7 err6 err5 err4 err3 err2 err1 err0
tran 50p 525n

* error count from the checker's bus at the end of the run
let last = length(time) - 1
let code = (err0 gt 0.5) + 2*(err1 gt 0.5) + 4*(err2 gt 0.5) + 8*(err3 gt 0.5) + 16*(err4 gt 0.5) + 32*(err5 gt 0.5) + 64*(err6 gt 0.5) + 128*(err7 gt 0.5)
let errors = code[last]
let compared_all = done[last] gt 0.5
print errors compared_all

* waveforms for the window measurements
set wr_singlescale
set wr_vecnames
wrdata lane.dat tx vddrx xlanerx.sae xlanerx.pc q xlanerx.ck data_rx xlanerx.xdata.n3 expected xlanerx.xdata.sa_p xlanerx.xdata.sa_n xlanerx.xdata.set xlanerx.xdata.reset xlanetx.en xlanetx.d_out rx_clk rx_data
.endc
.end
