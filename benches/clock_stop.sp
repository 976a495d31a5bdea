clock_stop: clock receiver with its forwarded clock stopped high and low under ripple

.param cgap=7f

* supplies, the receiving ones with 100 mVpp ripple
Vtx vddtx 0 {vddtx}
Vref vdd 0 {vdd}
Vrx_h vdd_h 0 PULSE({vdd-0.05} {vdd+0.05} 1.3n 200p 200p 3.8n 8n)
Vrx_l vdd_l 0 PULSE({vdd-0.05} {vdd+0.05} 1.3n 200p 200p 3.8n 8n)

* forwarded clock stopped high and stopped low at 100 ns, 100 mVpp ripple on the receiving supply
* The hold source rises while the clock is high and the run source falls while it is low, so the
* last edge is a rise at 99 ns and a fall at 100 ns.
Vclock_hl clock_hl 0 PULSE(0 {vddtx} 1n 50p 50p 950p 2n)
Vhold_h hold_h 0 PWL(0 0 99.5n 0 99.55n {vddtx})
Vrun_l run_l 0 PWL(0 {vddtx} 100.5n {vddtx} 100.55n 0)
Xfclk_h fclk_h clock_hl hold_h vddtx 0 sg13g2_or2_1
Xfclk_l fclk_l clock_hl run_l vddtx 0 sg13g2_and2_1
Xinv_h ck_out_h fclk_h vddtx 0 sg13g2_inv_1
Xinv_l ck_out_l fclk_l vddtx 0 sg13g2_inv_1
Xclock_tx_h ck_out_h txpad_h vddtx 0 clock_tx
Xclock_tx_l ck_out_l txpad_l vddtx 0 clock_tx
Ctxshield_h txpad_h 0 65f
Ctxshield_l txpad_l 0 65f
Cgap_h txpad_h pad_h {20*cgap}
Cgap_l txpad_l pad_l {20*cgap}
Cshield_h pad_h 0 65f
Cshield_l pad_l 0 65f
Xh pad_h ck_h pc_h sae_h vdd_h 0 clock_rx
Xl pad_l ck_l pc_l sae_l vdd_l 0 clock_rx
Xload_h n2_h vhalf_h pc_h sae_h q_h vdd_h 0 data_rx
Xload_l n2_l vhalf_l pc_l sae_l q_l vdd_l 0 data_rx
Cn2_h n2_h 0 7f
Cn2_l n2_l 0 7f
Cwire_pc_h pc_h 0 2f
Cwire_pc_l pc_l 0 2f
Cwire_sae_h sae_h 0 2f
Cwire_sae_l sae_l 0 2f
Vhalf_h vhalf_h 0 {vdd/2}
Vhalf_l vhalf_l 0 {vdd/2}

* tie every node to ground through 1 Tohm
* The stopped receivers and their latches sit at their trip points at the operating point.
.options rshunt=1e12

.save v(vdd) v(ck_h) v(pc_h) v(sae_h) v(ck_l) v(pc_l) v(sae_l)

.control
set num_threads=1
tran 50p 200n

* resample on the 50 ps grid
set transient = $curplot
linearize v(vdd) v(ck_h) v(pc_h) v(sae_h) v(ck_l) v(pc_l) v(sae_l)
let grid = 50p
let vfinal = v(vdd)[0]
let points = length(v(ck_h))
let from = floor(150n / grid)
let to = points - 1

* levels under ripple after the stops, over the last 50 ns
let ripple_level_error = 0
let ck_h_v = vecmax(v(ck_h)[from, to]) / vfinal
let pc_h_v = vecmin(v(pc_h)[from, to]) / vfinal
let sae_h_v = vecmax(v(sae_h)[from, to]) / vfinal
let ck_l_v = vecmax(v(ck_l)[from, to]) / vfinal
let pc_l_v = vecmin(v(pc_l)[from, to]) / vfinal
let sae_l_v = vecmax(v(sae_l)[from, to]) / vfinal
print ck_h_v pc_h_v sae_h_v ck_l_v pc_l_v sae_l_v
let ripple_level_error = ck_h_v
if 1 - pc_h_v > ripple_level_error
  let ripple_level_error = 1 - pc_h_v
end
if sae_h_v > ripple_level_error
  let ripple_level_error = sae_h_v
end
if ck_l_v > ripple_level_error
  let ripple_level_error = ck_l_v
end
if 1 - pc_l_v > ripple_level_error
  let ripple_level_error = 1 - pc_l_v
end
if sae_l_v > ripple_level_error
  let ripple_level_error = sae_l_v
end
print ripple_level_error

* ck edges under ripple after the stop high's timeout, and after the stop low's last edge
let above_h = v(ck_h) gt (vfinal / 2)
let above_l = v(ck_l) gt (vfinal / 2)
let index = floor(100n / grid)
let timeout_index = -1
while index < to
  if timeout_index < 0
    if above_h[index] > 0.5
      if above_h[index + 1] < 0.5
        let timeout_index = index + 1
      end
    end
  end
  let index = index + 1
end
if timeout_index > 0
  let ripple_timeout_ns = timeout_index * grid / 1n - 99
  let flips_h = abs(above_h[timeout_index + 1, to] - above_h[timeout_index, to - 1])
  let ripple_stop_high_edges = mean(flips_h) * length(flips_h)
  print ripple_timeout_ns ripple_stop_high_edges
else
  echo "ck never fell while the clock was stopped high: no timeout"
end
let start_l = floor(101n / grid)
let flips_l = abs(above_l[start_l + 1, to] - above_l[start_l, to - 1])
let ripple_stop_low_edges = mean(flips_l) * length(flips_l)
print ripple_stop_low_edges
.endc

.end
