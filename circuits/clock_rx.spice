* Clock receiver

.subckt clock_rx pad ck pc sae vdd vss

* self-biased input amplifier
XM1 amp pad vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; gate small beside 230 fF pad
XM2 amp pad vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; trip point near mid-supply
XR1 amp pad vss rhigh w=0.5u l=19u b=3  ; RFIX

* clock output
XM3 ck amp vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; drives gates and delay line
XM4 ck amp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; symmetric edges

* sense enable delay line
XM5 d1 ck vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; long gate for tracking delay
XM6 d1 ck vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; long gate for tracking delay
XM7 d2 d1 vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; long gate for tracking delay
XM8 d2 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; long gate for tracking delay
XM9 d3 d2 vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; long gate for tracking delay
XM10 d3 d2 vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; long gate for tracking delay
XM11 late d3 vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; long gate for tracking delay
XM12 late d3 vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; long gate for tracking delay

* sense enable, ck and late
XM13 sae_b late n1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pull-down
XM14 n1 ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pull-down
XM15 sae_b ck vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; fast release on ck fall
XM16 sae_b late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matches ck side
XM17 sae sae_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 12 fF StrongARM clock load
XM18 sae sae_b vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; 12 fF StrongARM clock load

* precharge, high while ck and sae are low
XM19 pc ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; falls within 40 ps of ck
XM20 pc sae vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; keeps pc low while sae high
XM21 n2 sae vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pull-up into 8 fF
XM22 pc ck n2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pull-up into 8 fF

.ends clock_rx
