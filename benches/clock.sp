* Clock receiver: loop stability, start-up and droop

.param cgap=7f

* supplies
Vdd vdd 0 {vdd}
Vtx vddtx 0 {vddtx}
Vramp vdd_ramp 0 PWL(0 0 100n {vdd})

* start-up from the supply ramp, 500 Mb/s clock from the start
Vfs fclk_s_b 0 PULSE({vddtx} 0 1n 50p 50p 950p 2n)
Xs1 tx1_s fclk_s_b vddtx 0 sg13g2_inv_1
Xs2 tx2_s tx1_s vddtx 0 sg13g2_inv_4
Xs3 txpad_s tx2_s vddtx 0 sg13g2_inv_16
Cs_txshield txpad_s 0 90f
Cs_gap txpad_s pad_s {20*cgap}
Cs_shield pad_s 0 90f
Xs pad_s ck_s pc_s sae_s vdd_ramp 0 clock_rx
Cs_ck ck_s 0 2f
Cs_pc pc_s 0 8f
Cs_sae sae_s 0 12f

* droop at 100 Mb/s
Vfd fclk_d_b 0 PULSE({vddtx} 0 5n 50p 50p 4950p 10n)
Xd1 tx1_d fclk_d_b vddtx 0 sg13g2_inv_1
Xd2 tx2_d tx1_d vddtx 0 sg13g2_inv_4
Xd3 txpad_d tx2_d vddtx 0 sg13g2_inv_16
Cd_txshield txpad_d 0 90f
Cd_gap txpad_d pad_d {20*cgap}
Cd_shield pad_d 0 90f
Xd pad_d ck_d pc_d sae_d vdd 0 clock_rx
Cd_ck ck_d 0 2f
Cd_pc pc_d 0 8f
Cd_sae sae_d 0 12f

* open loop, forward half: amplifier driven at its pad, output loaded by its own resistor
Va va 0 dc 0 ac 1
Ca va pad_a 1
Xa pad_a ck_a pc_a sae_a vdd 0 clock_rx
Ca_ck ck_a 0 2f
Ca_pc pc_a 0 8f
Ca_sae sae_a 0 12f

* open loop, return half: amplifier output held, resistor into the loaded pad
* The 1 F capacitors pass only the AC test signal, so every instance keeps its own self-biased
* operating point.
Vb vb 0 dc 0 ac 1
Cb vb xb.amp 1
Xb3 txpad_b vddtx vddtx 0 sg13g2_inv_16
Cb_txshield txpad_b 0 90f
Cb_gap txpad_b pad_b {20*cgap}
Cb_shield pad_b 0 90f
Xb pad_b ck_b pc_b sae_b vdd 0 clock_rx
Cb_ck ck_b 0 2f
Cb_pc pc_b 0 8f
Cb_sae sae_b 0 12f

.save v(pad_s) v(ck_s) v(pc_s) v(sae_s) v(vdd_ramp) i(vramp)
.save v(pad_d)
.save v(pad_a) v(xa.amp) v(pad_b) v(xb.amp)

.control
set num_threads=1

* loop gain, broken at the feedback resistor
ac dec 40 1k 100g
let loop = -(v(xa.amp) / v(pad_a)) * (v(pad_b) / v(xb.amp))
let gain = mag(loop)
let phase = cph(loop) * 180 / pi
let hz = real(frequency)
let points = length(gain)
let crossings = 0
let index = 0
while index < points - 1
  if gain[index] >= 1
    if gain[index + 1] < 1
      if crossings = 0
        let share = ln(gain[index]) / (ln(gain[index]) - ln(gain[index + 1]))
        let crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        let crossing_hz = hz[index] * exp(share * ln(hz[index + 1] / hz[index]))
      end
      let crossings = crossings + 1
    end
  end
  let index = index + 1
end
let dc_gain = gain[0]
echo "loop gain at 1 kHz $&dc_gain, unity-gain crossings $&crossings"
if crossings > 0
  let pm_deg = 180 + crossing_phase
  let crossing_mhz = crossing_hz / 1e6
  echo "unity-gain crossing at $&crossing_mhz MHz"
  print pm_deg
else
  echo "loop gain never falls through 1: no phase margin"
end

* start-up and droop transient
tran 20p 800n
let vfinal = v(vdd_ramp)[length(v(vdd_ramp)) - 1]
let high = 0.8 * vfinal
let low = 0.2 * vfinal

* resample on the 20 ps grid
set transient = $curplot
linearize v(ck_s) v(pad_d)
let grid = 20p
let points = length(time)
echo "resampled points $&points"

* sample ck in the middle of every phase
let bits = 400
let bit = 0
let last_bad = -1
while bit < bits
  let t_low = bit * 2n + 0.6n
  let t_high = bit * 2n + 1.6n
  if v(ck_s)[round(t_low / grid)] > low
    let last_bad = t_low
  end
  if v(ck_s)[round(t_high / grid)] < high
    let last_bad = t_high
  end
  let bit = bit + 1
end
let settled_ns = (800n - last_bad) / 1n
if settled_ns > 200
  let startup_ns = (last_bad + 1n) / 1n
  print startup_ns
else
  echo "ck not in step with the forwarded clock at the end of the run: no start-up time"
end

* trip point from the self-biased operating point
let vtrip = v(pad_d)[0]
echo "trip point $&vtrip V at the operating point"

* overdrive at the end of the last 20 half periods
let half = 141
let overdrive = 10
while half <= 160
  let margin = abs(v(pad_d)[round((half * 5n - grid) / grid)] - vtrip)
  if margin < overdrive
    let overdrive = margin
  end
  let half = half + 1
end
let overdrive_mv = overdrive * 1000
print overdrive_mv
setplot $transient

* edge timing at the end of the start-up run
let vhalf = vfinal / 2
meas tran pad_to_ck trig v(pad_s) val=$&vtrip rise=1 td=700n targ v(ck_s) val=$&vhalf rise=1 td=700n
meas tran ck_to_pc trig v(ck_s) val=$&vhalf rise=1 td=700n targ v(pc_s) val=$&vhalf fall=1 td=700n
meas tran ck_to_sae trig v(ck_s) val=$&vhalf rise=1 td=700n targ v(sae_s) val=$&vhalf rise=1 td=700n
meas tran ck_to_sae_fall trig v(ck_s) val=$&vhalf fall=1 td=700n targ v(sae_s) val=$&vhalf fall=1 td=700n
meas tran sae_to_pc trig v(sae_s) val=$&vhalf fall=1 td=700n targ v(pc_s) val=$&vhalf rise=1 td=700n
meas tran idd avg i(vramp) from=600n to=800n
let pad_ck_ps = pad_to_ck / 1p
let ck_pc_fall_ps = ck_to_pc / 1p
let ck_sae_rise_ps = ck_to_sae / 1p
let ck_sae_fall_ps = ck_to_sae_fall / 1p
let sae_pc_rise_ps = sae_to_pc / 1p
let idd_ua = -idd / 1u
let energy_pj = -idd * vfinal * 2n / 1p
print pad_ck_ps ck_pc_fall_ps ck_sae_rise_ps ck_sae_fall_ps sae_pc_rise_ps
print idd_ua energy_pj
.endc

.end
