* Clock receiver

.subckt clock_rx pad ck pc sae vdd vss

* self-biased input amplifier
* The amplifier idles at its trip point and draws its crowbar current all the time, so it is kept small.
XM1 amp pad vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; about 75 uA at the trip point, typical, for a fast edge into pc
XM2 amp pad vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; trip point near mid-supply
XR1 amp pad vss rhigh w=0.5u l=21.5u b=3  ; 285 kohm, 1360 ohm/sq over 210 squares, R_f C_in 60 ns with 210 fF

* recovered clock, ungated
XM3 ck_raw amp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; weak side, raises the trip point
XM4 ck_raw amp vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u  ; fast rise, which releases pc early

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
* s flips when the pad moves 0.11 V (ff_hot) to 0.19 V (ss_cold) from its trip point, against about
* +-30 mV of ripple referred to the pad. At ss_cold the pad's low swing clears that by only about 0.1 V,
* so the NMOS side is wide enough for s to fall well inside a 1 ns half period.
XS1 sp mon vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; with XS6, sets the lower threshold
XS2 s mon sp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; with XS6, sets the lower threshold
XS3 s mon sn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; fast fall of s at ss_cold
XS4 sn mon vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; fast fall of s at ss_cold
XS5 vdd s sn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; 1.2 times XS4 sets the upper threshold
XS6 vss s sp vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u  ; 1.5 times XS1 sets the lower threshold
XS7 s_b s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; small, keeps load off s
XS8 s_b s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; small, keeps load off s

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
XT9 alive dead vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives 25 um of gate
XT10 alive dead vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives 25 um of gate

* clock output, low unless alive
XK1 ck_b ck_raw nk vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small, keeps load off ck_raw
XK2 nk alive vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK3 ck_b ck_raw vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small, keeps load off ck_raw
XK4 ck_b alive vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK5 ck ck_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK6 ck ck_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sense enable timer
* r falls from vdd through a poly resistor into a gate capacitor, and the detector trips where XE5
* turns off, near its own threshold. Both barely move with the supply, and the threshold is lowest
* where the transistors are fastest, which keeps sense enable late at the fast corner, where the
* transmitting die may be the slower one.
XE1 r ck_raw vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; recharges r within the precharge phase
XE2 rs ck_raw ra vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; starts the discharge with ck_raw
XE12 ra alive vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; always on while clocked, wide for little drop
XE13 r alive vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds r high when idle
XRE r rs vss rppd w=0.5u l=12u b=0  ; about 6.5 kohm, the flattest kit resistor over temperature
XE4 vss r vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; gate capacitance, which the cap corners leave alone
XE7 r late rs vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; pulls r down once tripped

* detector, pseudo-NMOS with its load on only in the transmit phase
* The load draws about 40 uA, typical, from ck rising until r passes XE5's threshold, and nothing
* in the precharge phase or while idle.
XE5 x r vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; wide, so it trips close to its threshold
XE6 x ck_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; load, strong enough for a sharp x
XE8 late_b x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as wide as XE9 for the low trip point
XE9 late_b x vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; low trip point, early on x's rise
XE10 late late_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; only resets late in the precharge phase
XE11 late late_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; drives XM13, XM16 and XE7

* sense enable, late and ck_raw
XM13 sae_b late n1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; two-high stack, fast sae rise on late
XM14 n1 ck_raw vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; two-high stack, fast sae rise on late
XM15 sae_b ck_raw vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; fast release on ck_raw fall
XM16 sae_b late vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds sae_b high when late is low
XM17 sae sae_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; about 10 fF of StrongARM tail and wire
XM18 sae sae_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; about 10 fF of StrongARM tail and wire

* precharge, high while sae is low and ck_raw is low or the receiver is idle
XM19 pc ck_raw np vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; fast fall, sets the early margin
XM29 np alive vss vss sg13_lv_nmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; always on while clocked, wide for little drop
XM20 pc sae vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; keeps pc low while sae high
XM21 n2 sae vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pull-up into 10 fF
XM22 pc ck_raw n2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pull-up into 10 fF
XM30 pc alive n2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds pc high when idle

.ends clock_rx
