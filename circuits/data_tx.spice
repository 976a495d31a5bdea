* data_tx

.subckt data_tx d pc pc_b en en_b vhalf pad vdd vss

* input inverter
XMN1 d_b d vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1 d_b d vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* driver, N1 to a rail
XMN2 drive d_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ settles 13 fF pad in under 80 ps
XMP2 drive d_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* transmission gate to the pad
XMN3 drive en pad vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 1.5 kohm on, matched to driver
XMP3 drive en_b pad vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VDD/2 precharge
* The PMOS well sits at vhalf, as in data_rx, because at ss_cold the 1 um and 2 um pair with a VDD-tied
* well left N1 up to 67 mV from VDD/2 when the receiver released its precharge.
XMN4 vhalf pc pad vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ returns N1 to VDD/2 within the phase, weak gate drive at mid-rail
XMP4 vhalf pc_b pad vhalf sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends data_tx
