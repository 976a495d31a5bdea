* data_rx
.subckt data_rx pad vhalf pc sae q vdd vss

* precharge phase inverse
XMpcn pc_b pc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 4 fF of switch gate
XMpcp pc_b pc vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ 4 fF of switch gate

* precharge switches
* The PMOS wells sit at vhalf to drop their body effect, because the switches see only VDD/2 of gate drive.
XMsn1 pad pc vhalf vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ settles pad within 1 mV
XMsp1 pad pc_b vhalf vhalf sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ settles pad within 1 mV
XMsn3 n3 pc vhalf vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ matches the pad switch
XMsp3 n3 pc_b vhalf vhalf sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ matches the pad switch

* reference dummy
* N3 already carries its own gate, switch and wire, so the dummy stands for Cc (7 fF) and the pad's
* own 5.5 fF to its shield, 12.5 fF in all.
XCdum vss n3 cap_cmim w=2.83u l=2.83u  $ 8.01 um2 x 1.5 fF/um2 + 11.32 um x 0.04 fF/um = 12.47 fF

* estimated wire loads
Cwpad pad vss 0.5f
Cwn3 n3 vss 0.5f
Cwsap sa_p vss 1f
Cwsan sa_n vss 1f

* sense flip-flop tail
XMtail tail sae vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ scaled with the input pair

* input pair, two halves a side for ABBA
XMin1a di_p pad tail vss sg13_lv_nmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 1.6 um2 a side; wide, because at ss_cold the reference side conducts near threshold at VDD/2
XMin1b di_p pad tail vss sg13_lv_nmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 1.6 um2 a side; wide, because at ss_cold the reference side conducts near threshold at VDD/2
XMin2a di_n n3 tail vss sg13_lv_nmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 1.6 um2 a side; wide, because at ss_cold the reference side conducts near threshold at VDD/2
XMin2b di_n n3 tail vss sg13_lv_nmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 1.6 um2 a side; wide, because at ss_cold the reference side conducts near threshold at VDD/2

* cross-coupled latch
XMln1 sa_p sa_n di_p vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ regeneration, small output load
XMln2 sa_n sa_p di_n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ regeneration, small output load
XMlp1 sa_p sa_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ restores the losing side
XMlp2 sa_n sa_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ restores the losing side

* reset while sae is low
* The branch nodes di_p and di_n get no reset switch. They charge through the latch NMOS to about VDD - Vt, which halves their kickback onto pad and n3.
XMrp1 sa_p sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ resets within 300 ps
XMrp2 sa_n sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ resets within 300 ps

* output buffers
* Inverters isolate sa_p and sa_n from the latch. Driven directly, the latch loads them according to the held bit and gives about 0.5 mV of hysteresis.
XMbp1 set sa_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ light load on sa_p
XMbp2 set sa_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ high trip, sees sa_p fall early
XMbn1 reset sa_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ light load on sa_n
XMbn2 reset sa_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ high trip, sees sa_n fall early

* set-reset latch, q = nor(reset, qb)
XMq1 q reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ clears q
XMq2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ holds q low
XMq3 x1 reset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ series pair, 1u each
XMq4 q qb x1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ series pair, 1u each
XMqb1 qb set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ clears qb
XMqb2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ holds qb low
XMqb3 x2 set vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ series pair, 1u each
XMqb4 qb q x2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ series pair, 1u each
.ends data_rx
