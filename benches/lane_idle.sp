lane_idle: forwarded clock stopped high and low in mid-pattern, then a 1 us reset and 16 bits

* run at 500 Mb/s, stop high for 200 ns, run 8 bits, stop low for 200 ns, run, reset for 1 us,
* warm up and compare 16 bits; the schedule is in the digital testbench
.param cgap=7f ripple=0 ripple_delay=0 slow=0 bench_hz=1e9
.model digital d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lane_idle_digital.vvp"] delay=100e-12
.include lane_common.spice

.control
set num_threads=1
save fclk clock_rx xlanerx.ck xlanerx.pc xlanerx.sae xlanerx.xclock.amp xlanerx.xclock.mon xlanerx.xclock.s xlanerx.xclock.t_high xlanerx.xclock.t_low xlanerx.xclock.alive q rx_clk rx_data done err7 err6 err5 err4 err3 err2 err1 err0

tran 50p 2020n

* error count from the checker's bus at the end of the run
let last = length(time) - 1
let code = (err0 gt 0.5) + 2*(err1 gt 0.5) + 4*(err2 gt 0.5) + 8*(err3 gt 0.5) + 16*(err4 gt 0.5) + 32*(err5 gt 0.5) + 64*(err6 gt 0.5) + 128*(err7 gt 0.5)
let errors = code[last]
let compared_all = done[last] gt 0.5
print errors compared_all

* waveforms for the stop measurements, with the idle monitor's nodes for inspection
set wr_singlescale
set wr_vecnames
wrdata idle.dat fclk xlanerx.ck xlanerx.pc xlanerx.sae clock_rx xlanerx.xclock.amp xlanerx.xclock.mon xlanerx.xclock.s xlanerx.xclock.t_high xlanerx.xclock.t_low xlanerx.xclock.alive
.endc
.end
