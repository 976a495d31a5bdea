* data_rx
.subckt data_rx pad vhalf pc sae q vdd vss

* phase inverses
XMpcn pc_b pc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum, drives only the switch gates
XMpcp pc_b pc vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMsbn sae_b sae vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ pulls the boost capacitor down faster than the tail current can hold sae_b up
XMsbp sae_b sae vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ recharges the boost capacitor early in the precharge

* precharge switches
* The PMOS wells sit at vhalf to drop their body effect, because the switches see only VDD/2 of gate drive.
XMsn1 pad pc vhalf vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ settles N2 to vhalf within the precharge, while adding little to C_N2
XMsp1 pad pc_b vhalf vhalf sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMsn3 n3 pc vhalf vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ the same as on the pad, so that switch charge is common mode
XMsp3 n3 pc_b vhalf vhalf sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* reference dummy, VSS on the top plate so that it shields n3 from the pad
XCdum vss n3 cap_cmim w=2.41u l=2.41u  $ 9.1 fF, so that C_N3 matches the extracted C_N2 with the channel at tt

* N2-N3 equaliser, clears the previous bit's difference whatever the switches leave
XMen pad pc n3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ clears N2 against N3 faster than the switches through vhalf
XMep pad pc_b n3 vhalf sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sense flip-flop tail, its source boosted below vss at sense enable
* sae_b falls as sae rises, so the MOS capacitor takes boost to about -0.30 V at ss_cold and lifts
* every deciding device's gate drive by as much. At ff_hot boost stops at -0.31 V and the tail sees
* at most 1.51 V from gate to source, because boost recovers before sae is fully up, which is
* within the 1.6 V limit of the kit's sg13_lv_nmos model. The junctions on boost and tail are then
* at most 0.31 V forward, well short of turning on. No static current is added.
XMtail tail sae boost vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ sets the decision time with the boost
XMboost boost sae_b boost vss sg13_lv_nmos w=4u l=0.9u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 3.6 um2 of gate, which keeps the tail's gate to source under 1.5 V at ff_hot
XMhold boost sae_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ holds boost at vss while sae is low, off once sae_b falls

* input pair, two halves a side for ABBA
* The boost gives the reference device VDD/2 plus about 0.3 V of gate drive, so a zero is decided
* nearly as fast as a one.
XMin1a di_p pad tail vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ 1.2 um2 a side
XMin1b di_p pad tail vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMin2a di_n n3 tail vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMin2b di_n n3 tail vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* cross-coupled latch
XMln1 sa_p sa_n di_p vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small, to keep sa_p and sa_n light
XMln2 sa_n sa_p di_n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlp1 sa_p sa_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ equal to the NMOS of the latch, so the held levels are symmetric
XMlp2 sa_n sa_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset while sae is low
XMrp1 sa_p sae vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ resets sa_p within the precharge at ss_cold
XMrp2 sa_n sae vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* branch equalisers while sae is low
* The branches start each reset from different levels, and left alone they would recharge by
* different steps and kick pad and n3 apart during the precharge.
XMed di_p sae_b di_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum, only evens the branches in reset

* output buffers
* Inverters isolate sa_p and sa_n from the latch, which would otherwise load them by the held bit.
XMbp1 set sa_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbp2 set sa_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ high trip, sees sa_p fall early
XMbn1 reset sa_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbn2 reset sa_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ high trip, sees sa_n fall early

* set-reset latch, q = nor(reset, qb)
XMq1 q reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMq2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMq3 x1 reset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMq4 q qb x1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMqb1 qb set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMqb2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMqb3 x2 set vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMqb4 qb q x2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends data_rx
