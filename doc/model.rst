Lane model
==========

The lane model (model/lane_model.sv) is a real-number SystemVerilog model of one data bit's path, from the transmitter's pad (N1) through the channel to the sense flip-flop's SR latch. It runs in Icarus (`iverilog -g2012`) and decides one bit on each rising edge of its clock. Its parameters come from block simulations at the same corner, which the model bench makes on the extracted data_rx slice and the data_tx schematic. The model never takes the sensed difference as a parameter. It carries the error-rate sweeps over gap and offset that are too long for transistors (doc/sweeps.rst).

Equations
---------

In the precharge phase N1, N2 and N3 sit at VDD/2. When the receiver releases N2 and N3 and the transmitter drives N1 to a rail, N1 moves by its swing V1, which depends on the bit b and on the previous bit, because the transmitter's precharge leaves N1 a little off VDD/2 on the side of the previous bit. N2 steps by charge sharing through the channel Cc, and a share s of that step reaches N3 through the input pair's gates and its floating tail. Both nodes also carry the switch charge q_sw of the released precharge switches and equaliser, the kickback q_kb from the start of sense enable to the sense mark, and the residual q_res that the previous decision d' left after the precharge. The sensed difference at the mark (10% of sense enable's rise, as in the lane benches) is::

    C_N2   = C_N2,own + Cc
    step   = Cc V1(b, b') / C_N2
    V_N2   = step       + (q_sw2 + q_kb2(b) + q_res2(d')) / C_N2
    V_N3   = s(b) step  + (q_sw3 + q_kb3(b) + q_res3(d')) / C_N3
    diff   = V_N2 - V_N3

The sense flip-flop sees diff less its input offset V_os, plus a Gaussian noise sample n of sigma sigma_n. It regenerates for a time that grows with the logarithm of its input, and a decision later than sense enable's fall never sets the SR latch, which then holds the previous bit::

    x      = diff - V_os + n
    t_D    = t0(sign x) + tau(sign x) ln(1 V / |x|)
    q      = (x > 0)   if t_D <= t_window, else q is held

The switch charge and the kickback land on both nodes, so they cancel in diff while C_N3 matches C_N2. The dummy capacitor on N3 is sized for that match.

Parameters
----------

Every parameter but the channel, the window and the offset is measured by the model bench (model/model_bench.py) in one transient deck and two noise decks at the corner being judged. The transient deck holds several instances of the extracted slice and of data_tx, each fed by kit inverters from the same phase sources (the capacitance copy has a release of its own), at the slice bench's timing (release at 200 ps, transmitter gate from 300 to 1300 ps, sense enable from 500 to 1200 ps after each transmit edge, 2 ns a bit). Every data_tx pad carries the transmitting pad's 5.5 fF estimate, as in lane_tx, and the channel is 7 fF (the 2 um gap). The figures below come from the model bench runs of 2026-12-23 on the extracted slice, one `signoff sim signoff/jelpadlink.toml model --corner CORNER` run each.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 7 7 7 7

   * - Parameter
     - Meaning
     - Measured by
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - C_N2 (fF)
     - N2 with the channel to a held far plate
     - Capacitance copy: the slice precharged for 1 ns, then 0.9 fC stepped into N2 and later into N3
     - 35.50
     - 34.86
     - 35.16
     - 35.88
   * - C_N3 (fF)
     - N3 with its dummy
     - Capacitance copy, as for C_N2
     - 34.90
     - 35.10
     - 35.39
     - 34.45
   * - V1 (mV), one after one, one after zero
     - N1's step from the receiver's release to the sense mark
     - data_tx driving its pad, the channel and a slice held in precharge, with the same PRBS7 as the reference
     - 573, 591
     - 491, 510
     - 479, 494
     - 642, 662
   * - V1 (mV), zero after one, zero after zero
     - As above
     - As above
     - -600, -589
     - -536, -520
     - -526, -516
     - -663, -650
   * - q_sw2, q_sw3 (fC)
     - Charge of the released switches and equaliser by the sense mark
     - The slice with sense enable held low, its far plate held by a data_tx held in precharge
     - 1.02, 1.27
     - 0.38, 0.54
     - 0.67, 0.87
     - 1.74, 2.04
   * - s, one and zero
     - Share of N2's step that reaches N3 before sense enable
     - The decision instance, against the switch instance's steps over the same interval
     - 0.085, 0.003
     - 0.085, 0.000
     - 0.080, 0.001
     - 0.076, 0.017
   * - q_kb2, q_kb3 (fC), one
     - Kickback from sense enable's start (2%) to the mark (10%)
     - The decision instance: the slice, its far plate held by a precharged data_tx, with 5.2 fC and 2.6 fC of either sign put into N2 before sense enable and taken out again as N1 would return
     - 0.089, 0.071
     - 0.077, 0.062
     - 0.075, 0.063
     - 0.099, 0.079
   * - q_res2 - q_res3 (fC), after a one and after a zero
     - Residual of the previous decision at the next release
     - The decision instance, at the release after each polarity
     - 0.009, 0.009
     - -0.011, 0.023
     - -0.006, 0.016
     - 0.011, 0.011
   * - t0, tau (ps), one
     - Decision time law, sense enable at VDD/2 to the SR latch's set
     - The decision instance, at its two input sizes
     - 49, 59
     - -73, 198
     - 43, 122
     - 59, 27
   * - t0, tau (ps), zero
     - As above, to the SR latch's reset
     - As above
     - 176, 18
     - 157, 185
     - 290, 47
     - 99, 12
   * - t_window (ps)
     - Sense enable's rise to its fall
     - The bench's phases
     - 700
     - 700
     - 700
     - 700
   * - sigma_n (mV)
     - Input-referred noise, an estimate from .noise
     - Two noise decks of the slice (see below)
     - 1.62
     - 0.76
     - 1.05
     - 4.90
   * - V_os
     - Input offset
     - 0 in the bench; the offset sweep takes offset_sigma's figure (offset bench, 30 samples at tt)
     - 0
     - 0
     - 0
     - 0

The decision law's two points sit at about 70 mV and 140 mV of input, around the lane's signal, and t0 is only the intercept of that fit at 1 V, so a negative t0 (ss_cold) is not a delay. The law is not meant for inputs of a few millivolts, where the fit's slope is extrapolated.

Noise estimate
--------------

ngspice has no periodic noise analysis and its devices are silent in transient, so sigma_n is an estimate from .noise, with the sparse solver. It adds two parts in quadrature:

- The noise sampled on N2 and N3 at the release: the slice in precharge (pc high, sense enable low), with its far plate held through the channel, integrated from 1 kHz to 1 THz at N2 - N3. This is the kT/C noise of both nodes through the switches and the equaliser (0.61 mV at tt).
- The sense flip-flop's own noise while it integrates: the slice with its switches off, sense enable high, N2 driven by the input source, N3 held at VDD/2, and sa_p and sa_n held near the supply by noiseless 2 kohm resistors so that the pair conducts as at the start of integration. Its input-referred density at 1 GHz, in the flat part of the spectrum, is taken over an integrator's band of 1/(2 t_int), where t_int is the decision instance's time from sense enable at VDD/2 to sa_p and sa_n in common mode falling by a quarter of the supply (1.50 mV at tt, with 22 nV/sqrt(Hz) over 108 ps).

At ff_hot the held bias leaves the sense outputs lower and the deck's gain below 1, so the 4.9 mV there is pessimistic. The sweeps use tt and ss_cold.

Agreement with the extracted slice
----------------------------------

The bench also simulates the sensed difference of the same extracted slice in a reference instance: data_tx with its pad estimate, the 7 fF channel and the slice, with 18 bits of PRBS7, measured as the lane benches measure sense_margin (the signed minimum of N2 - N3 at 10% of sense enable's rise) over the 16 bits after two unmeasured ones. The model runs the same 18 bits on the measured parameters with noise and offset off, and the bench prints error_pct, the model's worst bit against the simulated one. The row model_agreement holds it to 10% at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted slice (mV)
     - Model (mV)
     - error_pct
     - Bench time (s)
   * - tt
     - 101.25
     - 96.86
     - 4.34
     - 87
   * - ss_cold
     - 89.32
     - 85.58
     - 4.18
     - 93
   * - ss_hot
     - 87.31
     - 82.63
     - 5.36
     - 83
   * - ff_hot
     - 108.53
     - 106.14
     - 2.20
     - 94

Each figure is from the model against the extracted slice, in the model bench run named above at its corner. The bench times were taken with two benches sharing the machine with other work. The worst bit of the extracted slice is a one after a one at every corner, as in the model. For comparison, the lane's sense_margin on the extracted slice was 89.7 mV at ss_cold and 87.4 mV at ss_hot in the CI rehearsal of 2026-12-23, within 0.4 mV of this bench's reference instance.

The model reads its sensed difference low by 2 to 5 mV at every corner. At tt most of it is N2's step, which the model makes about 5 mV smaller than the reference instance does. The switch instance holds N1 with the transmitter's precharge, while in the reference N1 floats for the 50 ps between that precharge and the gate, and the swing instance loads N1 with a slice held in precharge rather than a floating one.

You can run the bench at one corner while you work::

    signoff sim signoff/jelpadlink.toml model --corner tt --out build/signoff/model_tt

It leaves its decks, logs, waveforms and model_parameters.txt in build/signoff/model_tt/spec/model/tt/. `python3 model/model_bench.py --evaluate`, started in that folder with SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_VDDTX set, measures again and reruns the model without simulating.

Planted fault
-------------

tests/faults/data_rx_dummy_half.patch draws the reference dummy at half its area in the schematic, from which `make layout` draws the slice, so LVS still matches. C_N3 then falls about 4.4 fF below C_N2, the switch charge and kickback no longer cancel, and the row model_reference_match (the model bench's C_N2 - C_N3 within 1 fF at tt) fails. The fault reruns only the model bench at tt. In its check (`signoff run --only faults` on a configuration holding the model bench, this row and the fault) the bench gave 5.48 fF, and at tt the slice's sensed difference fell from 101.25 mV to 93.43 mV while the model's fell from 96.86 mV to 88.98 mV, still within 4.8% of the slice.

Limits of the model
-------------------

- The phases sit at the slice bench's typical timing at every corner, so the decision time is judged against a window of 700 ps rather than the clock receiver's own timing at that corner. The lane benches' late and release margins judge the real window.
- The share s, the kickback and the residual are measured at about the lane's signal size. They are held constant in the gap sweep, where N2's step changes.
- The transmitter's swing comes from its own instance, and the model does not follow the slow drift of the VDD/2 nodes along a pattern.
