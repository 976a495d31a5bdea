# Lane checker one cycle early at ss_hot

The 500 Mb/s lane passed at tt but printed 64 errors at ss_hot, although every decision of the sense flip-flop and every level of q matched the sent bit in the waveforms. The checker had compared q one bit period after the rising tx in Verilog time, and q settles about 1.3 ns after the rising tx at ss_hot.

Cause: the d_cosim model was left at its default output delay of 1 ns, so every output of the sequencer reached the analog lane one cycle late, while the checker inside Icarus saw q without that lag. The strobe that had been placed two cycles after the rising tx therefore fell only one cycle after the rising tx at the transmitter, which tt met by about 70 ps and ss_hot missed.

Fix: the d_cosim model sets `delay=100e-12`, so that the lane lags Verilog time by 100 ps and the strobe falls 1.9 ns after the rising tx at the transmitter. A delay of 1 ps was tried first and voided the run: ngspice then rejects steps behind the time that Icarus has already reached, and prints "time reversal in Icarus Shim VPI" errors. The sign of the sense margin follows d one cycle later, so that it holds past sense enable at every corner. With both changes the lane gave zero errors at tt and ss_hot.

The checker has since stopped strobing q from the bench clock. A fixed strobe about 1.8 ns after the transmit rise later counted a right bit as wrong at ss_hot under ripple, where q crossed at 1.78 ns. lane_rx now registers q on ck's next rising edge, and the checker reads that register on the receiver's own clock.
