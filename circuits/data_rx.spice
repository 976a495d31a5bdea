* data_rx
.subckt data_rx pad vhalf pc sae q vdd vss

* phase inverses
XMpcn pc_b pc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum, drives only the switch gates
XMpcp pc_b pc vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMsbn sae_b sae vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum, drives the x resets and the branch equaliser
XMsbp sae_b sae vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* precharge switches
* The PMOS wells sit at vhalf to drop their body effect, because the switches see only VDD/2 of gate drive.
XMsn1 pad pc vhalf vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ settles N2 to vhalf within the precharge, while adding little to C_N2
XMsp1 pad pc_b vhalf vhalf sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMsn3 n3 pc vhalf vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ the same as on the pad, so that switch charge is common mode
XMsp3 n3 pc_b vhalf vhalf sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* reference dummy, VSS on the top plate so that it shields n3 from the pad
XCdum vss n3 cap_cmim w=2.35u l=2.35u  $ 8.7 fF, so that C_N3 matches the extracted C_N2 with the channel at tt

* N2-N3 equaliser, clears the previous bit's difference whatever the switches leave
XMen pad pc n3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ clears N2 against N3 faster than the switches through vhalf
XMep pad pc_b n3 vhalf sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sense flip-flop tail
XMtail tail sae vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ sets the decision time, 401 ps for a one at ss_cold

* NMOS input pair, two halves a side for ABBA
* Its gates sit at VDD/2, near threshold at ss_cold, so on its own it decides a zero slowly.
XMin1a di_p pad tail vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ 1.2 um2 a side
XMin1b di_p pad tail vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMin2a di_n n3 tail vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMin2b di_n n3 tail vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* PMOS input pair, charges the assist gates
* A zero lowers pad and gives its PMOS VDD/2 plus the step of gate drive, so x_p rises first.
* The pair conducts from the precharge release into the held x nodes, so x_p and x_n start
* to rise as soon as sae_b lets them go.
XMptail ptail pc vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ opens at the precharge release, so the PMOS pair conducts before sae
XMip1a x_p pad ptail vdd sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 0.8 um2 a side
XMip1b x_p pad ptail vdd sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMip2a x_n n3 ptail vdd sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMip2b x_n n3 ptail vdd sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMxr1 x_p sae_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ small, x_p and x_n carry little
XMxr2 x_n sae_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* assists, cross-connected beside the latch
* x_p pulls sa_n and x_n pulls sa_p, each through a device gated by the other sense node, so that
* once the latch has decided an assist that stays on draws no current.
XMag1 sa_n sa_p y_n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ gated by the other sense node, so it stops once the latch decides
XMas1 y_n x_p vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ wider than the gate device, since x_p rises only part way
XMag2 sa_p sa_n y_p vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMas2 y_p x_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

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
XMex x_p sae_b x_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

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
