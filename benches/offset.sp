data_rx input offset, stepped through the channel capacitor

* sweep length, repeated in .control
.param ncycles=113 warmup=2 period=2n cgap=7f
* far-plate step per cycle
* The extracted slice has C_N2 of about 26 fF with the channel (offset bench, tt), so the far plate
* reaches the pad through 7/26 and 2.6 mV steps sweep it over about +-39 mV in 0.7 mV steps,
* four sigma at the 10 mV limit. A sample whose offset lies outside the sweep fails the measurement.
.param nstep=2.6m

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* vhalf with the generator's output impedance and decoupling
Vhalf vhalf_src 0 {vdd/2}
Rhalf vhalf_src vhalf 1.5k
Chalf vhalf 0 2p

* precharge and sense enable through kit inverters
Vpcin pc_in 0 PULSE(0 {vdd} 1.2n 40p 40p 1.01n {period})
Xpc pc pc_in vdd vss sg13g2_inv_1
Vsaein sae_in 0 PULSE({vdd} 0 1.5n 40p 40p 0.66n {period})
Xsae sae sae_in vdd vss sg13g2_inv_1

* transmitting pad, step amplitude ramped cycle by cycle
* The first two cycles send a large 1 and a large 0, so the SR latch starts from a known state.
Vtx tx 0 PULSE(0 1 1.3n 50p 50p 0.95n {period})
* Cycle numbers change at 1 ns in each period, while the far plate rests.
Bfar far_src 0 V = {vddtx/2} + v(tx) * ( time < {period + 1n} ? 0.3 : ( time < {2*period + 1n} ? -0.3 :
+ {nstep} * (floor((time - 1n) / {period}) - {warmup} - {(ncycles - 1) / 2}) ) )
Rfar far_src far 1k
Cfar far 0 5.5f
Cgap far pad {cgap}

* device under test, loaded by one gate
Xdut pad vhalf pc sae q vdd vss data_rx
Xload q_b q vdd vss sg13g2_inv_1

.control
set num_threads=1
save v(vdd) v(pad) v(xdut.n3) v(sae) v(q)

* Steps of at most 20 ps read each offset within 0.2 mV of 5 ps steps, in half the time.
tran 20p 232n

* sample every sweep cycle
let ncycles = 113
let warmup = 2
let vsupply = v(vdd)[0]
let level = 0.1 * vsupply
let input = v(pad) - v(xdut.n3)
let tsae = vector(ncycles)
let vin = vector(ncycles)
let vq = vector(ncycles)
let k = 0
while k < ncycles
  let edge = k + warmup + 1
  let tnow = -1
  meas tran tnow when v(sae)=$&level rise=$&edge
  let tsae[k] = tnow
  let tlate = tnow + 1.9n
  meas tran vnow find input at=$&tnow
  let vin[k] = vnow
  meas tran qnow find v(q) at=$&tlate
  let vq[k] = qnow
  let k = k + 1
end

* write the cycle table for the post script
let supply = vector(ncycles) * 0 + vsupply
set simplot = $curplot
setplot new
let tsae = {$simplot}.tsae
let vin = {$simplot}.vin
let vq = {$simplot}.vq
let supply = {$simplot}.supply
set wr_singlescale
set wr_vecnames
wrdata offset_cycles.txt tsae vin vq supply
.endc
.end
