# Tail boost halved by the drawn wiring

On the schematic, a 4 um by 0.5 um NMOS capacitor from sae_b to the tail's source took that node to -0.27 V at ss_cold and decided a one in 158 ps and a zero in 187 ps in the slice bench. Drawn in the slice's rows and extracted, the same capacitor reached only -0.21 V, and the decisions slowed to 285 and 383 ps, above the 300 ps aimed at.

Cause: the boosted node and the tail run through the rows' channels, and carry 5.5 fF and 7.1 fF of extracted wiring. The capacitor's charge is shared with that wiring as well as with the tail and input devices' junctions, so the node moves less.

Fix: the capacitor is 0.9 um long (3.6 um2 of gate), which gives -0.30 V and 191 and 207 ps at ss_cold on the extracted slice. It was not made longer, because at ff_hot the boost must leave the tail's gate to source voltage within the model's 1.6 V limit, and the tail sees 1.47 V there at 0.9 um. Shorter wiring on the boosted node and the tail would give the same boost from a smaller capacitor.
