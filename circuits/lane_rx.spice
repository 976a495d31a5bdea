* lane_rx

.subckt lane_rx data_pad clock_pad q vdd_clock vdd_data vdd_gen vss

xclock clock_pad ck pc sae vdd_clock vss clock_rx
xdata data_pad vhalf pc sae q vdd_data vss data_rx
xgen vhalf vdd_gen vss vhalf_gen

* estimated pad and wire loads, to be replaced by extraction
cdata_shield data_pad vss 5.5f  $ estimate: 400 um2 of TopMetal2 over Metal5 at 6.4 aF/um2, plus 80 um of edge at 37 aF/um
cclock_shield clock_pad vss 65f  $ estimate: 8000 um2 of TopMetal2 over Metal5 at 6.4 aF/um2, plus 358 um of edge at 37 aF/um
cwire_pc pc vss 2f  $ estimate: clock_rx to the slice
cwire_sae sae vss 2f  $ estimate
cwire_vhalf vhalf vss 2f  $ estimate

.ends lane_rx
