# VDD/2 start-up figure read zero at every corner

vhalf.startup_ns was 0 ns at every corner. It counted the time for vhalf to come within 15 mV of VDD/2 after the supply ramp, without load, and the decoupling capacitors to both rails carry vhalf up with the supply, so it was always inside by the ramp's end. The followers' bias, which sets whether they can return the pads' charge, was printed but judged by no row.

Fix: startup_ns is now the latest of three times, each counted from the supply reaching its final value. With the 10 us ramp and the precharge of both pads running from 40 ns before the ramp's end, they are the last end of precharge at which vhalf is more than 15 mV from VDD/2, and the last with a follower gate more than 1% from its final value (the mean over the last PRBS7 period, sampled at the same phase of each bit). The third is the follower gates' 1% settling after a 100 ns ramp without load, because the gate capacitors kick the gates to the rails on a fast ramp and the bias diodes then pull them back, so a fast ramp is the slow case for the bias. A start-up that has not ended before the settling period of its run prints no figure.

| Corner | Output, 10 us ramp | Bias, 10 us ramp | Bias, 100 ns ramp | startup_ns | settle_mv |
|---|---|---|---|---|---|
| tt | 0 ns | 0 ns | 148 ns | 148 ns | 7.3 mV |
| ss_cold | 0 ns | 96 ns | 275 ns | 275 ns | 7.7 mV |
| ss_hot | 0 ns | 12 ns | 224 ns | 224 ns | 8.8 mV |
| ff_hot | 0 ns | 0 ns | 89 ns | 89 ns | 5.9 mV |

The output stays within 9 mV of VDD/2 through the whole loaded start-up at tt and ss_cold, where the waveforms were read, and on the 10 us ramp the bias follows the supply within 1% at tt and ff_hot. These figures come from `signoff sim signoff/jelpadlink.toml vhalf` at each corner, on the schematic.
