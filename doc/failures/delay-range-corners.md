# Two spare codes not kept at fs_hot

The delay line must leave two codes spare at each end at every corner and mismatch sample, so
the calibrated trim must lie between 2 and 13. The split bench of `.ci/run` on a clean clone of the
landed design (eight samples a corner, decoder schematic, slice and replica cell array extracted)
gives:

| Corner | Trim over the samples | Split (mV) |
|---|---|---|
| tt | 4 to 8 | 151 to 257 |
| ss_cold | 4 to 10 | 126 to 238 |
| ff_hot | 5 to 9 | 172 to 294 |
| sf_cold | 2 to 5, and one sample that fired at code 0 (cal_fail) | 127 to 233 |
| fs_hot | 7 to 13 | 133 to 262 |

Every other split meets 100 mV. The sf_cold sample that fired at code 0 raised cal_fail, which the
own row split_cal_fail counts, and the range from sf_cold to fs_hot needs about 14 codes where 12
are allowed.

Attempts:
1. The unit step raised 1.5 times, to 14.4 to 17.4 ps at tt (delay_line bench), for the guard of
   finding 12. The codes closed up but did not move as a block.
2. The launch chain moved in three steps (see the note on the launch chain), which slides every
   corner together. The spread between sf_cold and fs_hot and the mismatch spread at fs_hot
   (six codes) stay.

The fixed part of the path (logic gates and delay gates) is fast at fs_hot and slow at sf_cold
relative to the starved stage, which follows the lvt cell. The next step is a split of one trial's
time by block at both corners (timing wordline, launch chain, starved stage, sense path), before
choosing between a starved launch chain and a wider range. The item stays on the pending list
(`delay_range`).
