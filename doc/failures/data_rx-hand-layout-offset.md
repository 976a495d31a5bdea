# Input offset added by the hand-placed slice

The first hand-placed slice passed `signoff run signoff/data_rx.toml`, but it shifted the sense flip-flop's input offset towards ones. Without mismatch (`signoff sim signoff/jelpadlink.toml offset --corner tt --samples 0`, 2026-12-23) it read -32.6 mV, against -1.9 mV for the earlier channel-routed layout of commit 4390d31. The two mismatch samples of the offset bench read -43.2 and -33.3 mV.

Cause: the two halves of the StrongARM were not drawn alike. The pad's two fingers shared one di_p strip while n3's fingers each had their own, so the extracted di_n junction had 2.04 um² of area and 13.4 um of perimeter against 1.14 um² and 6.8 um on di_p. di_n also carried 0.76 fF more wiring (2.30 against 1.54 fF), mostly towards vss from the end dummies and its Metal2 bar. On the sense nodes, sa_p ran on Metal2 0.62 um beside sae_b (0.32 fF against 0.05 fF on sa_n), and sa_n ran beside sae (0.38 against 0.26 fF). Each of these lets the sa_p side fall first. Their shares were found by rerunning the offset deck with ngspice, outside signoff, on copies of the extracted netlist edited by a script. Equal junctions alone took the offset from -32.6 to -19.0 mV, equal di wiring took it on to -10.2 mV, and a netlist with every coupling of the two halves made equal read +2.4 mV.

Fix: every input finger is now its own device with its own drain strip, and each drain strip faces the other branch's, so di_p and di_n carry the same diffusion. The two branches join on Metal2 bars of the same length across the pair and rise on Metal3 to their latch devices, which are placed mirror-wise about the pair's middle. sa_p and sa_n run to their buffers on Metal4, away from sae_b and sae. The offset without mismatch is now +6.3 mV, so it has passed zero and stands 8 mV from the channel-routed layout's. What is left comes from the branch equaliser's Metal2 link to di_p (about 0.4 fF more on di_p, +2.9 mV) and from the pad's larger coupling to tail (+1.9 mV).
