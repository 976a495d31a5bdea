# Energy bench: data source with the default 1 ns output delay

The energy bench's d_cosim data source had no delay parameter, so it took the model's default of 1 ns. At 1 GHz the PRBS7 bit then reached the sequencer's din one clock period after the edge that advanced it, within a few tens of picoseconds of the edge that samples it, so which bit was taken depended on the bridge and buffer delays.

The model now sets its delay explicitly to 100 ps, as the lane benches do, so din settles about 200 ps after the advancing edge and most of a clock period before the sampling one. A delay of 1 ps also works here, but in the lane benches it made ngspice step back behind Icarus's time and print errors, so both benches use 100 ps.
