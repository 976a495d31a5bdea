slice: data receiver alone, 16 bits at 500 Mb/s and its node capacitances

.param cgap=7f period=2n
* bit timing from each transmit edge, as the lane places it at tt
.param t_release=200p t_drive=300p t_sense=500p t_sense_end=1200p t_precharge=1250p

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* vhalf with the generator's output impedance and decoupling
Vhalf vhalf_src 0 {vdd/2}
Rhalf vhalf_src vhalf 1.5k
Chalf vhalf 0 2p

* phases through kit inverters as strong as the clock receiver's outputs
* Transmit edges fall at 3 ns + k period. Two bits settle the latch before tx marks the 16 measured ones.
Vpcin pc_in 0 PULSE(0 {vdd} {3n + t_release} 40p 40p {t_precharge - t_release - 40p} {period})
Xpc pc pc_in vdd vss sg13g2_inv_2
Vsaein sae_in 0 PULSE({vdd} 0 {3n + t_sense} 40p 40p {t_sense_end - t_sense - 40p} {period})
Xsae sae sae_in vdd vss sg13g2_inv_2
Vtx tx 0 PULSE(0 {vdd} {3n + 2*period} 20p 20p {period/2 - 20p} {period} 16)

* far plate: VDD/2 in precharge, driven to the bit's rail while en is high
Ven en 0 PULSE(0 {vddtx} {3n + t_drive} 40p 40p {period/2 - 40p} {period})
Vdata d_out 0 PWL(
+ 0 {vddtx} 4.45n {vddtx} 4.50n 0 6.45n 0 6.50n {vddtx} 10.45n {vddtx}
+ 10.50n 0 12.45n 0 12.50n {vddtx} 14.45n {vddtx} 14.50n 0 20.45n 0
+ 20.50n {vddtx} 28.45n {vddtx} 28.50n 0 32.45n 0 32.50n {vddtx} 34.45n {vddtx}
+ 34.50n 0 36.45n 0 36.50n {vddtx})
Vexpected expected 0 PWL(
+ 0 1 4.45n 1 4.50n 0 6.45n 0 6.50n 1 10.45n 1
+ 10.50n 0 12.45n 0 12.50n 1 14.45n 1 14.50n 0 20.45n 0
+ 20.50n 1 28.45n 1 28.50n 0 32.45n 0 32.50n 1 34.45n 1
+ 34.50n 0 36.45n 0 36.50n 1)
Bfar far_src 0 V = {vddtx/2} + (v(d_out) - {vddtx/2}) * v(en) / {vddtx}
Rfar far_src far 1.5k
Cfar far 0 5.5f
Cgap far pad {cgap}

* device under test, loaded by one gate
Xdut pad vhalf pc sae q vdd vss data_rx
Xload q_b q vdd vss sg13g2_inv_1

* capacitance copy: precharged for 1 ns, then floating, 0.9 fC stepped into each node
Vpc_c pc_c 0 PWL(0 {vdd} 1n {vdd} 1.04n 0)
Vfar_c far_c 0 {vddtx/2}
Cgap_c far_c pad_c {cgap}
Xcap pad_c vhalf pc_c 0 q_c vdd vss data_rx
Iinject_pad 0 pad_c PULSE(0 10u 2n 10p 10p 80p 100n)
Iinject_n3 0 xcap.n3 PULSE(0 10u 4n 10p 10p 80p 100n)

.control
set num_threads=1
save tx en d_out expected pad xdut.n3 pc sae q xdut.set xdut.reset xdut.sa_p xdut.sa_n pad_c xcap.n3 xdut.boost
tran 5p 40n

* lowest level of the boosted tail source, and the tail's largest gate to source voltage
meas tran boost_min_v min v(xdut.boost) from=5n to=40n
let tail_vgs = v(sae) - v(xdut.boost)
meas tran tail_vgs_max_v max tail_vgs from=5n to=40n

* node capacitances, N2's with the channel to a held far plate
meas tran vpad_before find v(pad_c) at=1.95n
meas tran vpad_after find v(pad_c) at=2.3n
meas tran vn3_before find v(xcap.n3) at=3.95n
meas tran vn3_after find v(xcap.n3) at=4.3n
let charge = 10u * 90p
let c_n2_ff = charge / (vpad_after - vpad_before) / 1f
let c_n3_ff = charge / (vn3_after - vn3_before) / 1f
let c_n2_minus_n3_ff = c_n2_ff - c_n3_ff
print c_n2_ff c_n3_ff c_n2_minus_n3_ff

set wr_singlescale
set wr_vecnames
wrdata slice.dat tx en d_out expected pad xdut.n3 pc sae q xdut.set xdut.reset xdut.sa_p xdut.sa_n
.endc
.end
