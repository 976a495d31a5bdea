# Data receiver slice: pad and n3 couplings in the first routings

The figures below come from `signoff extract signoff/data_rx.toml data_rx` on successive versions of the slice layout, with capacitance only.

The first routing of the complementary receiver coupled the pad to n3 by 0.37 fF, against the 0.1 fF that the slice may add. Two causes were found. Each N2-N3 equaliser (1 um, NMOS and PMOS) brought the pad's and n3's full Metal1 strips face to face, 0.35 um apart over the whole width, and their stubs then ran side by side into the same channel, for about 0.13 fF a device. The pad's and n3's precharge switches also sent their drains into one channel, where the two stubs ran parallel for 1.9 um without a shield between them. The fix keeps one contact on each equaliser strip, at opposite ends, sends the two strips to opposite channels, and sends the pad's and n3's switch drains to different channels. The coupling fell to 0.057 fF.

That routing then coupled n3 to pc_b by 1.85 fF and the pad to pc_b by only 0.09 fF, because the pc_b trunk ran on Metal3 beside n3's trunk for 8 um, and n3 to sae_b by 0.57 fF from an adjacent track. By charge sharing, the precharge release would then have moved n3 about 0.15 V away from the pad. The fix puts quiet trunks beside the pad's and n3's trunks, chooses the track inside each pad and n3 track for the least switching wire beside it, widens a quiet net there to cover them, and adds a quiet guard track where switching wire remains.

With the quiet trunks adjacent to the pad's and n3's, they added 2.6 fF to each node, which costs sense margin, and quiet guard tracks beside the pad's and n3's tracks added 2.2 fF on the pad and 1.8 fF on n3. The quiet trunks now run one place away from n3's, none runs beside the pad's, and an empty track replaces the guard tracks. Spreading the other trunks a place apart then sped the decisions of the extracted slice. That layout gave 15.1 fF of wiring on the pad, 13.9 fF on n3 and 0.064 fF between them.
