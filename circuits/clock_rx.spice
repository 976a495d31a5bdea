* Clock receiver

.subckt clock_rx pad ck pc sae vdd vss

* self-biased input amplifier
* The amplifier idles at its trip point and draws its crowbar current all the time, so it is kept small.
XM1 amp pad vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; about 50 uA at the trip point, typical
XM2 amp pad vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; trip point near mid-supply
XR1 amp pad vss rhigh w=0.5u l=21.5u b=3  ; 285 kohm, 1360 ohm/sq over 210 squares, R_f C_in 60 ns with 210 fF

* clock output
XM3 ck amp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives the gates and the delay line
XM4 ck amp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; same ratio as the amplifier

* sense enable delay line
* Six stages put sae about 130 ps after N2 settles at typical, and still after it with the transmitting die 20% slower.
XM5 d1 ck vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; long gate for tracking delay
XM6 d1 ck vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; long gate for tracking delay
XM7 d2 d1 vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; long gate for tracking delay
XM8 d2 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; long gate for tracking delay
XM9 d3 d2 vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; long gate for tracking delay
XM10 d3 d2 vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; long gate for tracking delay
XM11 d4 d3 vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; long gate for tracking delay
XM12 d4 d3 vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; long gate for tracking delay
XM23 d5 d4 vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; long gate for tracking delay
XM24 d5 d4 vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; long gate for tracking delay
XM25 late d5 vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; long gate for tracking delay
XM26 late d5 vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; long gate for tracking delay

* sense enable, ck and late
XM13 sae_b late n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; stacked pull-down
XM14 n1 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; stacked pull-down
XM15 sae_b ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; fast release on ck fall
XM16 sae_b late vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds sae_b high when late is low
XM17 sae sae_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; about 10 fF of StrongARM tail and wire
XM18 sae sae_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; about 10 fF of StrongARM tail and wire

* precharge, high while ck and sae are low
XM19 pc ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; fast fall, sets the early margin
XM20 pc sae vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; keeps pc low while sae high
XM21 n2 sae vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pull-up into 10 fF
XM22 pc ck n2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pull-up into 10 fF

.ends clock_rx
