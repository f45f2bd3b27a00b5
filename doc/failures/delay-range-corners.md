# Two spare codes not kept at fs_hot

The delay line must leave two codes spare at each end at every corner and mismatch sample, so
the calibrated trim must lie between 2 and 13. The split bench (eight samples a corner, decoder
schematic, slice and replica cell array extracted) gives:

| Corner | Trim over the samples | Split (mV) |
|---|---|---|
| sf_cold | 2 to 6 | 129 to 218 |
| ss_cold | 8 to 12 | 156 to 245 |
| ff_hot | 8 to 9 (four samples) | 216 to 285 |
| fs_hot | 8 to 14 | 134 to 228 |

The ss_cold and ff_hot rows are from a launch chain about 0.1 ns longer than the one that sf_cold
and fs_hot ran with, so they sit about two codes lower now. Every sample calibrates, none raises
cal_fail and every split meets 100 mV, but two fs_hot samples land on trim 14 and the range from
sf_cold to fs_hot needs 13 codes where 12 are allowed.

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
