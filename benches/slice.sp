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
Vpcin pc_in 0 PULSE(0 {vdd} {3n + t_release} 40p 40p {t_precharge - t_release - 40p} {period})
Xpc pc pc_in vdd vss sg13g2_inv_2
Vsaein sae_in 0 PULSE({vdd} 0 {3n + t_sense} 40p 40p {t_sense_end - t_sense - 40p} {period})
Xsae sae sae_in vdd vss sg13g2_inv_2

* far plate: VDD/2 in precharge, a rail in the transmit half
Vgate gate 0 PULSE(0 1 {3n + t_drive} 40p 40p {period/2 - 40p} {period})
Vdata data 0 PWL(0 1 4n 1
+ 4.05n 0 6n 0 6.05n 1 10n 1 10.05n 0 14n 0 14.05n 1 20n 1 20.05n 0 26n 0
+ 26.05n 1 28n 1 28.05n 0 30n 0 30.05n 1 32n 1 32.05n 0)
Vexpect expected_src 0 PWL(0 1 4n 1
+ 4.05n 0 6n 0 6.05n 1 10n 1 10.05n 0 14n 0 14.05n 1 20n 1 20.05n 0 26n 0
+ 26.05n 1 28n 1 28.05n 0 30n 0 30.05n 1 32n 1 32.05n 0)
Bfar far_src 0 V = {vddtx/2} + (v(data) - 0.5) * {vddtx} * v(gate)
Rfar far_src far 1.5k
Cfar far 0 5.5f
Cgap far pad {cgap}
Cpad pad 0 5.5f

* device under test, loaded by one gate
Xdut pad vhalf pc sae q vdd vss data_rx
Xload q_b q vdd vss sg13g2_inv_1

* capacitance copy: precharged for 1 ns, then floating, charge stepped into each node
Vpc_c pc_c 0 PWL(0 {vdd} 1n {vdd} 1.04n 0)
Vfar_c far_c 0 {vddtx/2}
Cgap_c far_c pad_c {cgap}
Cpad_c pad_c 0 5.5f
Xcap pad_c vhalf pc_c 0 q_c vdd vss data_rx
Iinject_pad 0 pad_c PULSE(0 10u 2n 10p 10p 80p 100n)
Iinject_n3 0 xcap.n3 PULSE(0 10u 4n 10p 10p 80p 100n)

.control
set num_threads=1
save pad xdut.n3 pc sae q xdut.set xdut.reset xdut.sa_p xdut.sa_n xdut.x_p xdut.x_n xdut.di_p xdut.di_n xdut.ptail xdut.tail expected_src pad_c xcap.n3 far
tran 5p 36n

* node capacitances from 0.9 fC steps
meas tran vpad_before find v(pad_c) at=1.95n
meas tran vpad_after find v(pad_c) at=2.3n
meas tran vn3_before find v(xcap.n3) at=1.95n
meas tran vn3_after find v(xcap.n3) at=2.3n
meas tran vn3_before2 find v(xcap.n3) at=3.95n
meas tran vn3_after2 find v(xcap.n3) at=4.3n
let charge = 10u * 90p
let c_n2_ff = charge / (vpad_after - vpad_before) / 1f
let c_n3_ff = charge / (vn3_after2 - vn3_before2) / 1f
let coupling_ff = c_n3_ff * (vn3_after - vn3_before) / (vpad_after - vpad_before)
print c_n2_ff c_n3_ff coupling_ff

set wr_singlescale
set wr_vecnames
wrdata slice.dat pad xdut.n3 pc sae q xdut.set xdut.reset xdut.sa_p xdut.sa_n xdut.x_p xdut.x_n xdut.di_p xdut.di_n xdut.ptail xdut.tail expected_src far
.endc
.end
