* lane_tx

.subckt lane_tx fclk tx d data_pad clock_pad vdd_buf vdd_data vdd_clock vdd_gen vss

xbuf fclk tx d ck_out pc pc_b en en_b d_out vdd_buf vss phase_buf
xdata d_out pc pc_b en en_b vhalf data_pad vdd_data vss data_tx
xclock ck_out clock_pad vdd_clock vss clock_tx
xgen vhalf vdd_gen vss vhalf_gen

* estimated pad and wire loads, to be replaced by extraction
cdata_shield data_pad vss 5.5f  $ estimate: 400 um2 of TopMetal2 over Metal5 at 6.4 aF/um2, plus 80 um of edge at 37 aF/um
cclock_shield clock_pad vss 65f  $ estimate: 8000 um2 of TopMetal2 over Metal5 at 6.4 aF/um2, plus 358 um of edge at 37 aF/um
cwire_en en vss 1f  $ estimate
cwire_pc pc vss 1f  $ estimate
cwire_vhalf vhalf vss 2f  $ estimate
cwire_clock ck_out vss 2f  $ estimate

.ends lane_tx
