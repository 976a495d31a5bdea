* Clock receiver

.subckt clock_rx pad ck pc sae vdd vss

* self-biased input amplifier
* The amplifier idles at its trip point and draws its crowbar current all the time, so it is kept small.
XM1 amp pad vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; about 50 uA at the trip point, typical
XM2 amp pad vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; trip point near mid-supply
XR1 amp pad vss rhigh w=0.5u l=21.5u b=3  ; 285 kohm, 1360 ohm/sq over 210 squares, R_f C_in 60 ns with 210 fF

* recovered clock, ungated
XM3 ck_raw amp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives the delay line and both output gates
XM4 ck_raw amp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; same ratio as the amplifier

* idle monitor amplifier
* A supply step moves the amplifier's trip point by about half its size, which the amplifier's gain of 17
* turns into +-330 mV at amp for 100 mVpp, more than any hysteresis fits in. This copy of the amplifier
* on the same pad has a diode load that cuts its gain to about 3, so the ripple moves mon by about
* +-90 mV while the clock still swings it nearly rail to rail. Same length and ratio as the amplifier,
* so mon idles at the pad's own trip point.
XA1 mon pad vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; quarter of the amplifier
XA2 mon pad vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; quarter of the amplifier
XA3 mon mon vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; diode load, 0.3 of XA1 for a gain of 3
XA4 mon mon vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; diode load, 0.3 of XA2

* Schmitt trigger on mon, s high while the pad is high
* Thresholds 0.27 to 0.33 V either side of mon's idle level over the corners, against +-90 mV of ripple.
XS1 sp mon vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XS2 s mon sp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XS3 s mon sn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS4 sn mon vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS5 vdd s sn vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u  ; 1.5 times XS4 sets the upper threshold
XS6 vss s sp vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u  ; 1.5 times XS1 sets the lower threshold
XS7 s_b s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS8 s_b s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* timeout while the pad stays high
* Each timer is reset in the opposite half period and runs out after about 10 ns at ff_hot, 15 ns at tt
* and 23 ns at ss_cold, so the 5 ns half period at 100 Mb/s never reaches it.
XT1 t_high s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; resets 25 fF well inside a 1 ns half period
XT2 t_high_r s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRT1 t_high t_high_r vss rhigh w=0.5u l=147u b=0  ; 400 kohm
XCT1 t_high vss cap_cmim w=4u l=4u  ; 25 fF, 10 ns with 400 kohm

* timeout while the pad stays low
XT3 t_low s_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; resets 25 fF well inside a 1 ns half period
XT4 t_low_r s_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRT2 t_low t_low_r vss rhigh w=0.5u l=147u b=0  ; 400 kohm
XCT2 t_low vss cap_cmim w=4u l=4u  ; 25 fF, 10 ns with 400 kohm

* alive while neither timer has run out
XT5 dead t_high nd vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; long gate, little crowbar on the slow ramp
XT6 nd t_low vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; long gate, little crowbar on the slow ramp
XT7 dead t_high vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; long gate, little crowbar on the slow ramp
XT8 dead t_low vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; long gate, little crowbar on the slow ramp
XT9 alive dead vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives 11 um of gate
XT10 alive dead vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives 11 um of gate

* clock output, low unless alive
XK1 ck_b ck_raw nk vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small, keeps load off ck_raw
XK2 nk alive vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK3 ck_b ck_raw vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small, keeps load off ck_raw
XK4 ck_b alive vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK5 ck ck_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK6 ck ck_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sense enable delay line
* Six stages put sae about 130 ps after N2 settles at typical, and still after it with the transmitting die 20% slower.
XM5 d1 ck_raw vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; long gate for tracking delay
XM6 d1 ck_raw vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; long gate for tracking delay
XM7 d2 d1 vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; long gate for tracking delay
XM8 d2 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; long gate for tracking delay
XM9 d3 d2 vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; long gate for tracking delay
XM10 d3 d2 vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; long gate for tracking delay
XM11 d4 d3 vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; long gate for tracking delay
XM12 d4 d3 vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; long gate for tracking delay
XM23 d5 d4 vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; long gate for tracking delay
XM24 d5 d4 vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; long gate for tracking delay
XM25 late d5 vss vss sg13_lv_nmos w=0.3u l=0.16u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; shorter gate gives back the third device in sae's stack
XM26 late d5 vdd vdd sg13_lv_pmos w=0.6u l=0.16u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; shorter gate gives back the third device in sae's stack

* sense enable, late and ck_raw while alive
XM13 sae_b late n1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; three-high stack
XM14 n1 ck_raw n3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; three-high stack
XM27 n3 alive vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; always on while clocked, wide for little drop
XM15 sae_b ck_raw vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; fast release on ck_raw fall
XM16 sae_b late vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds sae_b high when late is low
XM28 sae_b alive vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds sae_b high when idle
XM17 sae sae_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; about 10 fF of StrongARM tail and wire
XM18 sae sae_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; about 10 fF of StrongARM tail and wire

* precharge, high while sae is low and ck_raw is low or the receiver is idle
XM19 pc ck_raw np vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; fast fall, sets the early margin
XM29 np alive vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; always on while clocked, wide for little drop
XM20 pc sae vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; keeps pc low while sae high
XM21 n2 sae vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pull-up into 10 fF
XM22 pc ck_raw n2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pull-up into 10 fF
XM30 pc alive n2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds pc high when idle

.ends clock_rx
