VDD/2 generator settling and start-up

* One generator feeds the precharge of both data_tx and data_rx. In the lane each die has
* its own, so this generator returns the charge of both in every bit, the harder load.
.param ramp=100n start={ramp + 1.1u} cgap=7f

* supplies
Vgen vdd 0 PWL(0 0 {ramp} {vdd})
Vpad vddpad 0 PWL(0 0 {ramp} {vdd})

* generator under test
Xdut vhalf vdd 0 vhalf_gen

* phases through kit inverters
* Precharge is held through start-up, and bits start 1.1 us after the ramp. Each bit is a
* precharge half then a transmit half. The receiver releases its precharge 300 ps into the
* transmit half, the transmitter 100 ps later, and sense enable rises 200 ps after the
* transmit gate opens. Both dies return to precharge in the same order when the half ends.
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

* channel and pad loads, as in lane_tx and lane_rx
Cchannel pad_tx pad_rx {cgap}
Cshield_tx pad_tx 0 5.5f
Cshield_rx pad_rx 0 5.5f

.control
set num_threads=1
save v(vhalf) v(vdd) i(vgen) v(xdut.gaten) v(xdut.gatep)

* long ramp, start-up only
* Start-up counts from the supply reaching its final value to the last time vhalf is more
* than 15 mV from half of it, and is zero when vhalf is already inside by then.
alterparam ramp=10u
reset
tran 1n 11.1u 0 5n
let vh = vecmax(v(vdd)) / 2
let at_final = v(vdd) ge vecmax(v(vdd)) * 0.9999
let ramp_end = vecmin(time + (1 - at_final))
let outside = abs(v(vhalf) - vh) gt 0.015
let last_outside = vecmax(outside * time)
let late = last_outside - ramp_end
let startup_long_ramp_ns = (late + abs(late)) / 2 * 1e9
print startup_long_ramp_ns
set startup_long = "$&startup_long_ramp_ns"

* follower gates against their idle values, for the bias start-up
meas tran gaten_idle find v(xdut.gaten) at=11.09u
meas tran gatep_idle find v(xdut.gatep) at=11.09u
let gates_outside = (abs(v(xdut.gaten) - gaten_idle) gt 0.015) + (abs(v(xdut.gatep) - gatep_idle) gt 0.015)
let late = vecmax((gates_outside gt 0) * time) - ramp_end
let bias_long_ramp_ns = (late + abs(late)) / 2 * 1e9
set bias_long = "$&bias_long_ramp_ns"

* short ramp, start-up then 254 bits
alterparam ramp=100n
reset
tran 20p 1.708u 0 0.5n
let vh = vecmax(v(vdd)) / 2
let at_final = v(vdd) ge vecmax(v(vdd)) * 0.9999
let ramp_end = vecmin(time + (1 - at_final))
let outside = (abs(v(vhalf) - vh) gt 0.015) * (time lt 1.2e-6)
let last_outside = vecmax(outside * time)
let late = last_outside - ramp_end
let startup_short_ramp_ns = (late + abs(late)) / 2 * 1e9
print startup_short_ramp_ns
meas tran gaten_idle find v(xdut.gaten) at=1.19u
meas tran gatep_idle find v(xdut.gatep) at=1.19u
let gates_outside = (abs(v(xdut.gaten) - gaten_idle) gt 0.015) + (abs(v(xdut.gatep) - gatep_idle) gt 0.015)
let late = vecmax((gates_outside gt 0) * (time lt 1.2e-6) * time) - ramp_end
let bias_short_ramp_ns = (late + abs(late)) / 2 * 1e9

* take the worse ramp
let startup_ns = startup_short_ramp_ns
if $startup_long > startup_ns
  let startup_ns = $startup_long
end
print startup_ns
let bias_startup_ns = bias_short_ramp_ns
if $bias_long > bias_startup_ns
  let bias_startup_ns = $bias_long
end
print bias_startup_ns

* report the generator's supply current
meas tran iidle avg i(vgen) from=1.0u to=1.19u
let iidle_ua = -iidle * 1e6
echo "generator idle current is $&iidle_ua uA"
meas tran irun avg i(vgen) from=1.2u to=1.708u
let irun_ua = -irun * 1e6
echo "generator current with the pattern is $&irun_ua uA"

* sample vhalf as each die ends its precharge
let settle_mv = 0
let k = 0
while k < 254
  let t_rx = 1.2e-6 + 1.3e-9 + k * 2e-9
  let t_tx = t_rx + 0.1e-9
  let v_rx = 1e3
  let v_tx = 1e3
  meas tran v_rx find v(vhalf) at=$&t_rx
  meas tran v_tx find v(vhalf) at=$&t_tx
  let error_rx = abs(v_rx - vh) * 1e3
  let error_tx = abs(v_tx - vh) * 1e3
  if error_rx > settle_mv
    let settle_mv = error_rx
  end
  if error_tx > settle_mv
    let settle_mv = error_tx
  end
  let k = k + 1
end
print settle_mv
.endc

.end
