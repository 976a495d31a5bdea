energy: lane energy per bit and power at 500 Mb/s over 32 bits, or at 100 Mb/s over 8

.param cgap=7f slow=0
.csparam slow_pin_high={slow}
.include ../build/rtl/sequencer_routed_cells.spice
.include ../circuits/lane_tx.spice
.include ../circuits/lane_rx.spice

* one supply source per block
vsequencer vdd_sequencer 0 {vddtx}
vphase vdd_phase 0 {vddtx}
vdata_tx vdd_data_tx 0 {vddtx}
vclock_tx vdd_clock_tx 0 {vddtx}
vgen_tx vdd_gen_tx 0 {vddtx}
vclock_rx vdd_clock_rx 0 {vdd}
vdata_rx vdd_data_rx 0 {vdd}
vgen_rx vdd_gen_rx 0 {vdd}
vbench vdd_bench 0 {vddtx}
vclock_source vdd_clock_source 0 {vddtx}

* bench clock and stimulus, on the bench supply
.model data_source d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/energy_digital.vvp"] delay=100e-12
.model clock_osc d_osc cntl_array=[-1 1] freq_array=[1e9 1e9] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12
.model to_digital adc_bridge in_low={0.4*vddtx} in_high={0.6*vddtx} rise_delay=1e-12 fall_delay=1e-12
.model to_analog dac_bridge out_low=0 out_high={vddtx} t_rise=50p t_fall=50p

aclock 0 clk clock_osc
aclock_analog [clk] [clk_source] to_analog
* The clock source's buffer drives the sequencer's clock port, whose net reaches three gating
* cells. It is on a supply of its own and printed beside the lane, not in it.
xclock clk_cell clk_source vdd_clock_source 0 sg13g2_buf_4
vreset reset_source 0 pwl(0 0 4n 0 4.05n {vddtx})
xreset reset_n reset_source vdd_bench 0 sg13g2_buf_1
areset [reset_n req] [reset_d req_d] to_digital
asource [clk reset_d req_d] [din_d] data_source
adin [din_d] [din_source] to_analog
xdin din din_source vdd_bench 0 sg13g2_buf_1
vslow slow_source 0 {slow*vddtx}
xslow slow_pin slow_source vdd_bench 0 sg13g2_buf_1

* routed sequencer as kit cells, with each net's extracted capacitance
* The netlist is routed with an 8-cycle warm-up in place of 256 to keep the run short.
* The warm-up counter is clock-gated once done and never clocks in the measured bits, so data
* starts 248 ns earlier and the window at 500 Mb/s (24 to 88 ns) holds the same 32 PRBS7 bits.
xsequencer clk_cell reset_n slow_pin din req fclk tx d vdd_sequencer 0 sequencer_cells

* transmitting die
xlanetx fclk tx d data_tx clock_tx vdd_phase vdd_data_tx vdd_clock_tx vdd_gen_tx 0 lane_tx

* channel
cchannel_data data_tx data_rx {cgap}
cchannel_clock clock_tx clock_rx {20*cgap}

* receiving die, its register and clock loaded by the receiving logic's kit cells
xlanerx data_rx clock_rx q rx_data rx_clk vdd_clock_rx vdd_data_rx vdd_gen_rx 0 lane_rx
xdata_load rx_data_b rx_data vdd_bench 0 sg13g2_inv_1
xclock_load rx_clk_b rx_clk vdd_bench 0 sg13g2_inv_1

* clock pad start
* The receiving clock pad rests at its trip point and takes about 3 R_f C_in (250 ns) to
* recentre once the clock runs. It is started near where it sits in steady state with the
* transmitting pad low, so that its mean over the measured bits is within a few millivolts
* of its mean after 300 ns of free running (0.614 V at tt). The offset from vdd/2 is half
* the coupled swing (0.41 V) plus what the pad drifts back in the 6 ns of reset.
.ic v(clock_rx)={vdd/2 - 0.385*vddtx}

.control
set num_threads=1
save vclock_source#branch vsequencer#branch vphase#branch vdata_tx#branch vclock_tx#branch vgen_tx#branch vclock_rx#branch vdata_rx#branch vgen_rx#branch vdd_sequencer vdd_data_rx clock_rx tx q
* measured window
* At 100 Mb/s data starts a slow bit later, after the mode pin's synchroniser and bit boundary.
let slow_mode = slow_pin_high gt 0.5
let bits = 32 - 24 * slow_mode
let bit_time = 2n + 8n * slow_mode
let t_from = 24n + 10n * slow_mode
let t_to = t_from + bits * bit_time
tran 50p $&t_to

* energy of each block over the window
let supply_tx = v(vdd_sequencer)
let supply_rx = v(vdd_data_rx)
let p_sequencer = -supply_tx * vsequencer#branch
let p_phase_buf = -supply_tx * vphase#branch
let p_data_tx = -supply_tx * vdata_tx#branch
let p_clock_tx = -supply_tx * vclock_tx#branch
let p_vhalf_tx = -supply_tx * vgen_tx#branch
let p_clock_rx = -supply_rx * vclock_rx#branch
let p_data_rx = -supply_rx * vdata_rx#branch
let p_vhalf_rx = -supply_rx * vgen_rx#branch
meas tran e_sequencer integ p_sequencer from=$&t_from to=$&t_to
meas tran e_phase_buf integ p_phase_buf from=$&t_from to=$&t_to
meas tran e_data_tx integ p_data_tx from=$&t_from to=$&t_to
meas tran e_clock_tx integ p_clock_tx from=$&t_from to=$&t_to
meas tran e_vhalf_tx integ p_vhalf_tx from=$&t_from to=$&t_to
meas tran e_clock_rx integ p_clock_rx from=$&t_from to=$&t_to
meas tran e_data_rx integ p_data_rx from=$&t_from to=$&t_to
meas tran e_vhalf_rx integ p_vhalf_rx from=$&t_from to=$&t_to
let p_clock_source = -supply_tx * vclock_source#branch
meas tran e_clock_source integ p_clock_source from=$&t_from to=$&t_to
let sequencer_pj = e_sequencer / bits * 1e12
let phase_buf_pj = e_phase_buf / bits * 1e12
let data_tx_pj = e_data_tx / bits * 1e12
let clock_tx_pj = e_clock_tx / bits * 1e12
let vhalf_tx_pj = e_vhalf_tx / bits * 1e12
let clock_rx_pj = e_clock_rx / bits * 1e12
let data_rx_pj = e_data_rx / bits * 1e12
let vhalf_rx_pj = e_vhalf_rx / bits * 1e12
let clock_source_pj = e_clock_source / bits * 1e12
let pj_per_bit = sequencer_pj + phase_buf_pj + data_tx_pj + clock_tx_pj + vhalf_tx_pj + clock_rx_pj + data_rx_pj + vhalf_rx_pj
let power_mw = pj_per_bit / bit_time * 1e-9
print sequencer_pj phase_buf_pj data_tx_pj clock_tx_pj vhalf_tx_pj clock_rx_pj data_rx_pj vhalf_rx_pj
print clock_source_pj

* lane activity in the window
* A transmit phase in every bit and a change of q are required, so that a dead lane, whose
* energy is lower, prints no figure.
let tx_mid = v(vdd_sequencer)[0] / 2
let rx_mid = v(vdd_data_rx)[0] / 2
meas tran tx_last when v(tx)=$&tx_mid rise=$&bits td=$&t_from
meas tran q_first when v(q)=$&rx_mid cross=1 td=$&t_from
if tx_last < t_to
  if q_first < t_to
    print pj_per_bit power_mw
  else
    echo "q never changed in the window: no energy figure"
  end
else
  echo "fewer transmit phases than bits in the window: no energy figure"
end

* clock pad centring, first and last half of the window
let t_mid = (t_from + t_to) / 2
meas tran pad_early avg v(clock_rx) from=$&t_from to=$&t_mid
meas tran pad_late avg v(clock_rx) from=$&t_mid to=$&t_to
let clock_pad_drift_mv = (pad_late - pad_early) * 1e3
print clock_pad_drift_mv
.endc
.end
