# Pad coupled to n3 in the first hand-placed slice

The first slice placed by hand passed DRC and LVS, but its extracted pad-to-n3 coupling was 0.206 fF, against the 0.1 fF that pad_n3_coupling allows. The figures below come from `signoff extract signoff/data_rx.toml data_rx` and the coupling bench on 2026-12-23. Parts of the flat layout were also extracted alone with Magic to see where the coupling sat.

Cause: three things added to it. In the switch columns, the pad's and n3's full strips faced each other 1.37 um apart with only the equaliser between them, for about 0.09 fF, because Magic's sidewall coupling reaches that far when nothing lies between. In the input pair, all four fingers shared one diffusion, so each n3 gate stood 0.58 um from a pad gate, for about 0.05 fF. The pad's Metal2 run to its stack passed 0.27 um under the ends of n3's gates, and near n3's switch column, for about 0.01 fF at each.

Fix: the pad's switch column now stands between the equaliser and two vhalf strips, which shield it from n3's column. n3's two fingers are drawn apart from the pad's, which keep their shared di_p strip. The pad runs on Metal3 at 0.3 um and n3 on Metal2 at 7.65 um, and n3's contact sits at the far end of its poly join. The coupling fell to 0.099 fF. The equaliser's own split strips still give about 0.045 fF of it, so the margin to the limit is small.
