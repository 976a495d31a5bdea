* lane_rx

.subckt lane_rx data_pad clock_pad q vdd_clock vdd_data vdd_gen vss

xclock clock_pad ck pc sae vdd_clock vss clock_rx
xdata data_pad vhalf pc sae q vdd_data vss data_rx
xgen vhalf vdd_gen vss vhalf_gen

* estimated clock pad and wire loads, the data pad being in the drawn data_rx
cclock_shield clock_pad vss 65f  $ estimate: 8000 um2 of TopMetal2 over Metal5 at 6.4 aF/um2, plus 358 um of edge at 37 aF/um
cwire_pc pc vss 2f  $ estimate: clock_rx to the slice
cwire_sae sae vss 2f  $ estimate
cwire_vhalf vhalf vss 2f  $ estimate

.ends lane_rx
