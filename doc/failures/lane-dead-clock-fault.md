# Dead clock receiver: the lane bench crashed instead of failing

With clock_rx's ck tied to vss, lane_fast at tt printed errors = 64 and compared_all = 1, since q never left its low reset level and every one of PRBS7's 64 ones was read wrong. The run still gave no value for prbs_500m_tt, because lane_measure.py found no sense enable edge and exited with 1, and signoff treats a failed post script as an error of the bench, not as a failure of the row. A planted fault that only causes an error is not a catch.

Fix (proposed for lane_measure.py): a missing edge in the waveform raises its own exception, and the script then reports it and exits 0 without printing the figures. The errors row is judged on the deck's own count, and the rows on the post's figures fail as not measured. With that change in a copy, the same fault gave prbs_500m_tt missed with 64 errors.
