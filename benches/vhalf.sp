VDD/2 generator settling and start-up

* One generator feeds the precharge of both data_tx and data_rx. In the lane each die has
* its own, so this generator returns the charge of both in every bit, the harder load.
* The pattern starts 40 ns before the end of the 10 us ramp, so that the precharge load is
* running when the supply reaches its final value, as with a forwarded clock from a die
* already powered.
.param ramp=10u start=9.96u cgap=7f

* supplies
Vgen vdd 0 PWL(0 0 {ramp} {vdd})
Vpad vddpad 0 PWL(0 0 {ramp} {vdd})

* generator under test
Xdut vhalf vdd 0 vhalf_gen

* phases through kit inverters
* Precharge is held until the pattern starts. Each bit is a precharge half then a transmit
* half. The receiver releases its precharge 300 ps into the transmit half, the transmitter
* 100 ps later, and sense enable rises 200 ps after the transmit gate opens. Both dies
* return to precharge in the same order when the half ends.
Vpcrxin pcrxin 0 PULSE({vdd} 0 {start + 1.3n} 50p 50p 0.7n 2n)
Xpcrx1 pcrx_b pcrxin vddpad 0 sg13g2_inv_1
Xpcrx2 pcrx pcrx_b vddpad 0 sg13g2_inv_1
Vsaein saein 0 PULSE(0 {vdd} {start + 1.65n} 50p 50p 0.3n 2n)
Xsae1 sae_b saein vddpad 0 sg13g2_inv_1
Xsae2 sae sae_b vddpad 0 sg13g2_inv_1
Vpcin pcin 0 PULSE({vdd} 0 {start + 1.4n} 50p 50p 0.7n 2n)
Xpc1 pc_b pcin vddpad 0 sg13g2_inv_1
Xpc2 pc pc_b vddpad 0 sg13g2_inv_1
Vtxin txin 0 PULSE(0 {vdd} {start + 1.45n} 50p 50p 0.6n 2n)
Xtx1 en_b txin vddpad 0 sg13g2_inv_1
Xtx2 en en_b vddpad 0 sg13g2_inv_1

* PRBS7 from the all-ones seed, repeated
Vdin din 0 PWL(
+ 0 0 0.2n 0 0.25n {vdd} 14.2n {vdd} 14.25n 0 26.2n 0 26.25n {vdd}
+ 28.2n {vdd} 28.25n 0 38.2n 0 38.25n {vdd} 42.2n {vdd} 42.25n 0
+ 50.2n 0 50.25n {vdd} 52.2n {vdd} 52.25n 0 54.2n 0 54.25n {vdd}
+ 56.2n {vdd} 56.25n 0 62.2n 0 62.25n {vdd} 70.2n {vdd} 70.25n 0
+ 74.2n 0 74.25n {vdd} 76.2n {vdd} 76.25n 0 82.2n 0 82.25n {vdd}
+ 84.2n {vdd} 84.25n 0 86.2n 0 86.25n {vdd} 90.2n {vdd} 90.25n 0
+ 94.2n 0 94.25n {vdd} 100.2n {vdd} 100.25n 0 102.2n 0 102.25n {vdd}
+ 104.2n {vdd} 104.25n 0 106.2n 0 106.25n {vdd} 108.2n {vdd} 108.25n 0
+ 112.2n 0 112.25n {vdd} 122.2n {vdd} 122.25n 0 124.2n 0 124.25n {vdd}
+ 126.2n {vdd} 126.25n 0 134.2n 0 134.25n {vdd} 140.2n {vdd} 140.25n 0
+ 146.2n 0 146.25n {vdd} 148.2n {vdd} 148.25n 0 152.2n 0 152.25n {vdd}
+ 154.2n {vdd} 154.25n 0 158.2n 0 158.25n {vdd} 162.2n {vdd} 162.25n 0
+ 164.2n 0 164.25n {vdd} 168.2n {vdd} 168.25n 0 170.2n 0 170.25n {vdd}
+ 172.2n {vdd} 172.25n 0 174.2n 0 174.25n {vdd} 178.2n {vdd} 178.25n 0
+ 180.2n 0 180.25n {vdd} 188.2n {vdd} 188.25n 0 190.2n 0 190.25n {vdd}
+ 194.2n {vdd} 194.25n 0 200.2n 0 200.25n {vdd} 204.2n {vdd} 204.25n 0
+ 206.2n 0 206.25n {vdd} 208.2n {vdd} 208.25n 0 212.2n 0 212.25n {vdd}
+ 214.2n {vdd} 214.25n 0 216.2n 0 216.25n {vdd} 222.2n {vdd} 222.25n 0
+ 224.2n 0 224.25n {vdd} 230.2n {vdd} 230.25n 0 234.2n 0 234.25n {vdd}
+ 238.2n {vdd} 238.25n 0 242.2n 0 242.25n {vdd} 244.2n {vdd} 244.25n 0
+ 246.2n 0 246.25n {vdd} 248.2n {vdd} 248.25n 0 250.2n 0 250.25n {vdd}
+ 252.2n {vdd} 252.25n 0 254n 0) r=0 td={start}
Xd1 d_b din vddpad 0 sg13g2_inv_1
Xd2 d d_b vddpad 0 sg13g2_inv_1

* transmitter and receiver on the generator
Xtx d pc pc_b en en_b vhalf pad_tx vddpad 0 data_tx
Xrx pad_rx vhalf pcrx sae q vddpad 0 data_rx
Xqload q_b q vddpad 0 sg13g2_inv_1

* channel and the transmitting pad's load, as in lane_tx
Cchannel pad_tx pad_rx {cgap}
Cshield_tx pad_tx 0 5.5f

.control
set num_threads=1
save v(vhalf) v(vdd) i(vgen) v(xdut.gaten) v(xdut.gatep)

* short ramp, no load, bias start-up only
* The gate capacitors kick each gate to the rail it starts from, and the bias diodes pull
* it back, so a fast ramp is the slow case for the bias.
alterparam ramp=100n
alterparam start=100u
reset
tran 1n 1.6u 0 0.5n
let at_final = v(vdd) ge vecmax(v(vdd)) * 0.9999
let ramp_end = vecmin(time + (1 - at_final))
let last = length(time) - 1
let gaten_final = v(xdut.gaten)[last]
let gatep_final = v(xdut.gatep)[last]
let gates_outside = (abs(v(xdut.gaten) - gaten_final) gt 0.01 * abs(gaten_final)) + (abs(v(xdut.gatep) - gatep_final) gt 0.01 * abs(gatep_final))
let late = vecmax((gates_outside gt 0) * time) - ramp_end
let startup_bias_fast_ramp_ns = (late + abs(late)) / 2 * 1e9
print startup_bias_fast_ramp_ns
set bias_fast = "$&startup_bias_fast_ramp_ns"
let fast_settled = late lt 1.0e-6
set fast_settled = "$&fast_settled"
meas tran iidle avg i(vgen) from=1.2u to=1.6u
let iidle_ua = -iidle * 1e6
print iidle_ua

* long ramp under the precharge load, start-up then settling
* 274 bits from the pattern's start, 254 of them after the ramp. Start-up is judged on
* every bit after the ramp, and settling on the last 127, one PRBS7 period.
alterparam ramp=10u
alterparam start=9.96u
reset
tran 20p 10.51u 0 1n
let vh = vecmax(v(vdd)) / 2
let at_final = v(vdd) ge vecmax(v(vdd)) * 0.9999
let ramp_end = vecmin(time + (1 - at_final))

* sample vhalf as each die ends its precharge, and the follower gates with the receiver's
* A failed measure keeps its old value, so each one is preset to a value far outside.
let bits = 274
let settle_from = 147
let error_mv = vector(bits)
let time_rx = vector(bits)
let gaten_at = vector(bits)
let gatep_at = vector(bits)
let k = 0
while k < bits
  let t_rx = 9.96e-6 + 1.3e-9 + k * 2e-9
  let t_tx = t_rx + 0.1e-9
  let v_rx = 1e3
  let v_tx = 1e3
  let gn = 1e3
  let gp = 1e3
  meas tran v_rx find v(vhalf) at=$&t_rx
  meas tran v_tx find v(vhalf) at=$&t_tx
  meas tran gn find v(xdut.gaten) at=$&t_rx
  meas tran gp find v(xdut.gatep) at=$&t_rx
  let error_rx = abs(v_rx - vh) * 1e3
  let error_tx = abs(v_tx - vh) * 1e3
  let error_mv[k] = error_rx
  if error_tx > error_rx
    let error_mv[k] = error_tx
  end
  let time_rx[k] = t_rx
  let gaten_at[k] = gn
  let gatep_at[k] = gp
  let k = k + 1
end

* settling over the last period, against the gates' mean there
let settle_mv = vecmax(error_mv[settle_from, bits - 1])
print settle_mv
let gaten_final = mean(gaten_at[settle_from, bits - 1])
let gatep_final = mean(gatep_at[settle_from, bits - 1])

* last sample after the ramp with the output outside 15 mV or a gate outside 1%
let after_ramp = time_rx ge ramp_end
let output_outside = after_ramp * (error_mv gt 15)
let gates_outside = after_ramp * ((abs(gaten_at - gaten_final) gt 0.01 * abs(gaten_final)) + (abs(gatep_at - gatep_final) gt 0.01 * abs(gatep_final)) gt 0)
let late = vecmax(output_outside * time_rx) - ramp_end
let startup_output_ns = (late + abs(late)) / 2 * 1e9
let late = vecmax(gates_outside * time_rx) - ramp_end
let startup_bias_ns = (late + abs(late)) / 2 * 1e9
print startup_output_ns startup_bias_ns

* the latest of the three, printed only where each run then stays settled
* A start-up that runs into the long ramp's settling period, or into the last 500 ns of the
* short ramp's run, is not shown to end inside its run, so it gets no figure.
let startup_ns = startup_output_ns
if startup_bias_ns > startup_ns
  let startup_ns = startup_bias_ns
end
if $bias_fast > startup_ns
  let startup_ns = $bias_fast
end
let settle_start_ns = (time_rx[settle_from] - ramp_end) * 1e9
if startup_output_ns lt settle_start_ns and startup_bias_ns lt settle_start_ns and $fast_settled
  print startup_ns
else
  echo "start-up is not over within the run, so startup_ns is not printed"
end

* report the generator's supply current
meas tran irun avg i(vgen) from=10.1u to=10.5u
let irun_ua = -irun * 1e6
print irun_ua
.endc

.end
