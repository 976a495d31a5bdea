* Clock receiver: loop stability, start-up, timing, droop and idle state

.param cgap=7f

* supplies
* The start-up receiver and its load ramp from zero, and start-up is counted from 20 ns, where the ramp ends.
Vtx vddtx 0 {vddtx}
Vrx vdd 0 {vdd}
Vrx_s vdd_s 0 PWL(0 0 20n {vdd})
Vload_s vdd_load_s 0 PWL(0 0 20n {vdd})
Vrx_d vdd_d 0 {vdd}
Vrx_i vdd_i 0 {vdd}

* start-up and timing, 500 Mb/s from the start through the transmitter's own buffers
Vfclk_s fclk_seq_s 0 PULSE(0 {vddtx} 1n 50p 50p 950p 2n)
Vtx_s tx_seq_s 0 PULSE(0 {vddtx} 1n 50p 50p 950p 2n)
Xfclk_s fclk_s fclk_seq_s vddtx 0 sg13g2_buf_2
Xtx_s tx_s tx_seq_s vddtx 0 sg13g2_buf_2
Xbuf_s fclk_s tx_s 0 ck_out_s pc_tx_s pc_b_tx_s en_s en_b_s d_out_s vddtx 0 phase_buf
Xdata_tx_s d_out_s pc_tx_s pc_b_tx_s en_s en_b_s vhalf_tx_s n1_s vddtx 0 data_tx
Xclock_tx_s ck_out_s txpad_s vddtx 0 clock_tx
Cen_s en_s 0 1f
Cpc_tx_s pc_tx_s 0 1f
Cck_out_s ck_out_s 0 2f
Cn1_s n1_s 0 11.5f
Vhalf_tx_s vhalf_tx_source_s 0 {vddtx/2}
Rhalf_tx_s vhalf_tx_source_s vhalf_tx_s 1.5k
Chalf_tx_s vhalf_tx_s 0 2p
Ctxshield_s txpad_s 0 65f
Cgap_s txpad_s pad_s {20*cgap}
Cshield_s pad_s 0 65f
Xs pad_s ck_s pc_s sae_s vdd_s 0 clock_rx
Xload_s n2_s vhalf_s pc_s sae_s q_s vdd_load_s 0 data_rx
Cn2_s n2_s 0 7f
Cwire_pc_s pc_s 0 2f
Cwire_sae_s sae_s 0 2f
Vhalf_s vhalf_source_s 0 {vdd/2}
Rhalf_s vhalf_source_s vhalf_s 1.5k
Chalf_s vhalf_s 0 2p

* droop at 100 Mb/s
Vfclk_d fclk_seq_d 0 PULSE(0 {vddtx} 5n 50p 50p 4950p 10n)
Xfclk_d fclk_d fclk_seq_d vddtx 0 sg13g2_buf_2
Xinv_d ck_out_d fclk_d vddtx 0 sg13g2_inv_1
Xclock_tx_d ck_out_d txpad_d vddtx 0 clock_tx
Ctxshield_d txpad_d 0 65f
Cgap_d txpad_d pad_d {20*cgap}
Cshield_d pad_d 0 65f
Xd pad_d ck_d pc_d sae_d vdd_d 0 clock_rx
Xload_d n2_d vhalf_d pc_d sae_d q_d vdd 0 data_rx
Cn2_d n2_d 0 7f
Cwire_pc_d pc_d 0 2f
Cwire_sae_d sae_d 0 2f
Vhalf_d vhalf_source_d 0 {vdd/2}
Rhalf_d vhalf_source_d vhalf_d 1.5k
Chalf_d vhalf_d 0 2p

* idle, no forwarded clock from the start
Xtx_i txpad_i 0 vddtx 0 clock_tx
Ctxshield_i txpad_i 0 65f
Cgap_i txpad_i pad_i {20*cgap}
Cshield_i pad_i 0 65f
Xi pad_i ck_i pc_i sae_i vdd_i 0 clock_rx
Xload_i n2_i vhalf_i pc_i sae_i q_i vdd 0 data_rx
Cn2_i n2_i 0 7f
Cwire_pc_i pc_i 0 2f
Cwire_sae_i sae_i 0 2f
Vhalf_i vhalf_i 0 {vdd/2}

* open loop, forward half: pad driven, amplifier output loaded by its own resistor
* The 1 F capacitors pass only the test signal, so every instance keeps its own self-biased operating point.
* The loop closes ahead of the receiver's outputs, so the two open-loop halves carry no data_rx load.
Va va 0 dc 0 ac 1
Ca va pad_a 1
Xa pad_a ck_a pc_a sae_a vdd 0 clock_rx

* open loop, return half: amplifier output driven, resistor into the loaded pad
Vb vb 0 dc 0 ac 1
Cb vb xb.amp 1
Xtx_b txpad_b 0 vddtx 0 clock_tx
Ctxshield_b txpad_b 0 65f
Cgap_b txpad_b pad_b {20*cgap}
Cshield_b pad_b 0 65f
Xb pad_b ck_b pc_b sae_b vdd 0 clock_rx

* gear integration
* Trapezoidal integration took over half as long again on this bench as gear, so it keeps gear.
.options method=gear

* tie every node to ground through 1 Tohm
* Without it the operating point fails at ss_cold, because the idle receivers and their latches sit at
* their trip points with no forwarded clock.
.options rshunt=1e12

.save v(vddtx) v(fclk_s) v(txpad_s) v(en_s) v(ck_s) v(pc_s) v(sae_s) v(xload_s.pc_b) v(vdd_s) i(vrx_s)
.save v(pad_d) i(vrx_d)
.save v(pad_a) v(xa.amp) v(pad_b) v(xb.amp)
.save v(ck_i) v(pc_i) v(sae_i) i(vrx_i)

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

* start-up, droop and timing transient
echo "transient, 250 ns"
tran 50p 250n
let vfinal = v(vdd_s)[length(v(vdd_s)) - 1]
let vtrip = v(pad_d)[0]
echo "trip point $&vtrip V"
meas tran idd avg i(vrx_s) from=150n to=250n
let idd_ua = -idd / 1u
let energy_pj = -idd * vfinal * 2n / 1p
print idd_ua energy_pj

* resample on the 50 ps grid
set transient = $curplot
linearize v(vddtx) v(vdd_s) v(fclk_s) v(txpad_s) v(en_s) v(ck_s) v(pc_s) v(sae_s) v(xload_s.pc_b) v(pad_d)
let grid = 50p
let vfinal = v(vdd_s)[length(v(vdd_s)) - 1]
let vtx = v(vddtx)[0]
let vtrip = v(pad_d)[0]
let high = 0.8 * vfinal
let low = 0.2 * vfinal

* edges of the last transmit phase, from the forwarded clock's rise
let start = floor(241n / grid)
let stop = start + 40
let index = start
let fclk_rise = -1
let pad_rise = -1
let en_rise = -1
while index < stop
  let before = v(fclk_s)[index] - vtx / 2
  let after = v(fclk_s)[index + 1] - vtx / 2
  if before < 0
    if after >= 0
      if fclk_rise < 0
        let fclk_rise = (index + before / (before - after)) * grid
      end
    end
  end
  let before = v(txpad_s)[index] - vtx / 2
  let after = v(txpad_s)[index + 1] - vtx / 2
  if before < 0
    if after >= 0
      if pad_rise < 0
        let pad_rise = (index + before / (before - after)) * grid
      end
    end
  end
  let before = v(en_s)[index] - vtx / 2
  let after = v(en_s)[index + 1] - vtx / 2
  if before < 0
    if after >= 0
      if en_rise < 0
        let en_rise = (index + before / (before - after)) * grid
      end
    end
  end
  let index = index + 1
end

let index = start
let ck_rise = -1
let pc_fall = -1
let pc_b_rise = -1
let sae_rise = -1
while index < stop
  let before = v(ck_s)[index] - vfinal / 2
  let after = v(ck_s)[index + 1] - vfinal / 2
  if before < 0
    if after >= 0
      if ck_rise < 0
        let ck_rise = (index + before / (before - after)) * grid
      end
    end
  end
  let before = v(pc_s)[index] - vfinal / 2
  let after = v(pc_s)[index + 1] - vfinal / 2
  if before > 0
    if after <= 0
      if pc_fall < 0
        let pc_fall = (index + before / (before - after)) * grid
      end
    end
  end
  let before = v(xload_s.pc_b)[index] - vfinal / 2
  let after = v(xload_s.pc_b)[index + 1] - vfinal / 2
  if before < 0
    if after >= 0
      if pc_b_rise < 0
        let pc_b_rise = (index + before / (before - after)) * grid
      end
    end
  end
  let before = v(sae_s)[index] - vfinal / 2
  let after = v(sae_s)[index + 1] - vfinal / 2
  if before < 0
    if after >= 0
      if sae_rise < 0
        let sae_rise = (index + before / (before - after)) * grid
      end
    end
  end
  let index = index + 1
end

* window margins, with N2 settled 80 ps after en and a 150 ps decision
* The transmitter's delays are scaled by 1.2 each way, for a die 20% slower on either side.
let found = (fclk_rise gt 0) * (pad_rise gt 0) * (en_rise gt 0) * (ck_rise gt 0) * (pc_fall gt 0) * (pc_b_rise gt 0) * (sae_rise gt 0)
if found > 0
  let release = pc_fall
  if pc_b_rise > release
    let release = pc_b_rise
  end
  let pad_ps = (pad_rise - fclk_rise) / 1p
  let en_ps = (en_rise - fclk_rise) / 1p
  let pad_ck_ps = (ck_rise - pad_rise) / 1p
  let pad_release_ps = (release - pad_rise) / 1p
  let pad_sae_ps = (sae_rise - pad_rise) / 1p
  let gate_ps = en_ps - pad_ps
  let settle_ps = gate_ps + 80
  let early_ps = gate_ps - pad_release_ps
  let early_tx_fast_ps = gate_ps / 1.2 - pad_release_ps
  let early_tx_slow_ps = gate_ps * 1.2 - pad_release_ps
  let track_ps = pad_sae_ps - settle_ps
  let track_tx_slow_ps = pad_sae_ps - settle_ps * 1.2
  let track_tx_fast_ps = pad_sae_ps - settle_ps / 1.2
  let window_ps = 1.6 * ((sae_rise - pc_fall) / 1p + 150)
  let early_margin_ps = early_ps
  if early_tx_fast_ps < early_margin_ps
    let early_margin_ps = early_tx_fast_ps
  end
  if early_tx_slow_ps < early_margin_ps
    let early_margin_ps = early_tx_slow_ps
  end
  let track_margin_ps = track_ps
  if track_tx_slow_ps < track_margin_ps
    let track_margin_ps = track_tx_slow_ps
  end
  if track_tx_fast_ps < track_margin_ps
    let track_margin_ps = track_tx_fast_ps
  end
  print pad_ps en_ps pad_ck_ps pad_release_ps pad_sae_ps
  print early_ps early_tx_fast_ps early_tx_slow_ps track_ps track_tx_slow_ps track_tx_fast_ps
  print early_margin_ps track_margin_ps window_ps
else
  echo "an edge of the last transmit phase is missing: no window margins"
end

* overdrive just before each edge of the last 10 half periods
let half = 0
let overdrive = 10
while half < 10
  let index = floor((155n + half * 5n) / grid + 0.5)
  let margin = abs(v(pad_d)[index] - vtrip)
  if margin < overdrive
    let overdrive = margin
  end
  let half = half + 1
end
let overdrive_mv = overdrive * 1000
print overdrive_mv

* compare every ck rise with the last one, and check levels in mid-phase
* Start-up ends with the last phase whose ck rise is more than 50 ps from its final time or whose ck or pc
* is wrong half a phase after either ck edge. It is counted from 20 ns, where the supply ramp ends.
if found > 0
  let bits = 124
  let bit = 0
  let last_bad = -1
  let final_ck = ck_rise - 240n
  while bit < bits
    let first = floor((bit * 2n + 1n) / grid)
    let index = first
    let rise = -1
    while index < first + 20
      let before = v(ck_s)[index] - vfinal / 2
      let after = v(ck_s)[index + 1] - vfinal / 2
      if before < 0
        if after >= 0
          if rise < 0
            let rise = (index + before / (before - after)) * grid - bit * 2n
          end
        end
      end
      let index = index + 1
    end
    if abs(rise - final_ck) > 50p
      let last_bad = bit * 2n + 1n
    end
    let index_high = floor((bit * 2n + final_ck + 0.5n) / grid + 0.5)
    let index_low = floor((bit * 2n + final_ck + 1.5n) / grid + 0.5)
    if v(ck_s)[index_high] < high
      let last_bad = bit * 2n + final_ck + 0.5n
    end
    if v(pc_s)[index_high] > low
      let last_bad = bit * 2n + final_ck + 0.5n
    end
    if v(ck_s)[index_low] > low
      let last_bad = bit * 2n + final_ck + 1.5n
    end
    if v(pc_s)[index_low] < high
      let last_bad = bit * 2n + final_ck + 1.5n
    end
    let bit = bit + 1
  end
  let last_bad_ns = last_bad / 1n
  echo "last wrong ck or pc at $&last_bad_ns ns"
  if last_bad < 200n
    let startup_ns = (last_bad + 2n - 20n) / 1n
    if startup_ns < 0
      let startup_ns = 0
    end
    print startup_ns
  else
    echo "ck not in step with the forwarded clock over the last 50 ns: no start-up time"
  end
else
  echo "no final ck edge to compare with: no start-up time"
end

* idle current and levels with no clock, over the last 100 ns
setplot $transient
meas tran idle_i avg i(vrx_i) from=150n to=250n
let idle_ua = -idle_i / 1u
print idle_ua
linearize v(vdd_s) v(ck_i) v(pc_i) v(sae_i)
let grid = 50p
let vfinal = v(vdd_s)[length(v(vdd_s)) - 1]
let points = length(v(ck_i))
let from = floor(150n / grid)
let to = points - 1
let ck_v = vecmax(v(ck_i)[from, to]) / vfinal
let pc_v = vecmin(v(pc_i)[from, to]) / vfinal
let sae_v = vecmax(v(sae_i)[from, to]) / vfinal
print ck_v pc_v sae_v
let idle_level_error = ck_v
if 1 - pc_v > idle_level_error
  let idle_level_error = 1 - pc_v
end
if sae_v > idle_level_error
  let idle_level_error = sae_v
end
print idle_level_error

setplot $transient
.endc

.end
