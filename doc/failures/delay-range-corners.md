# Two spare codes not kept at sf_cold and fs_hot

The delay line must leave two codes spare at each end at every corner and mismatch sample, so
the calibrated trim must lie between 2 and 13. The split bench of `.ci/run` on a clean clone of the
design before this change (eight samples a corner, decoder schematic, slice and replica cell array
extracted) gave:

| Corner | Trim over the samples | Split (mV) |
|---|---|---|
| tt | 4 to 8 | 151 to 257 |
| ss_cold | 4 to 10 | 126 to 238 |
| ff_hot | 5 to 9 | 172 to 294 |
| sf_cold | 2 to 5, and one sample that fired at code 0 (cal_fail) | 127 to 233 |
| fs_hot | 7 to 13 | 133 to 262 |

The range from sf_cold to fs_hot needed about 14 codes where 12 are allowed. Two earlier attempts
did not close it. Raising the unit step 1.5 times (to 14.4 to 17.4 ps at tt, delay_line bench) for
the guard of review finding 12 closed the codes up but did not move them as a block, and moving
the launch chain (see the note on the launch chain) slid every corner together.

## Split of one trial

We ran a copy of the split deck with the inner nodes saved, without mismatch, at three corners and
measured the 50 % crossings of one calibration trial, the one at the first code that fires. Times
are in ps from the rising edge of `start`, far-bit top with the extracted slice and replica cell
array and the schematic decoder.

| Block | tt | sf_cold | fs_hot |
|---|---|---|---|
| trial code | 5 | 2 | 9 |
| or2 to the timing wordline enable | 113 | 152 | 139 |
| timing wordline | 668 | 861 | 778 |
| delay line at the code | 323 | 302 | 514 |
| kill (mux2i and and3 fall) | 254 | 363 | 318 |
| replica wordline fall to the cell | 559 | 626 | 675 |
| launch chain | 714 | 956 | 912 |
| and3 rise | 173 | 221 | 227 |
| replica wordline rise to the cell | 654 | 843 | 776 |
| sense path to the detector strobe | 673 | 938 | 846 |
| replica cell window | 376 | 284 | 509 |
| strobe after the replica wordline fall | -140 | -51 | -147 |

Fitting the delay line's time against the code over the five trials gives:

| | tt | sf_cold | fs_hot |
|---|---|---|---|
| delay line base (ps) | 215 | 250 | 294 |
| delay line step (ps) | 21.4 | 25.8 | 24.3 |
| first code that fires | 5 | 2 | 9 |

## Cause

The fixed parts nearly cancel. The timing wordline matches the replica wordline's rise, and the
kill and wordline fall on one side against the launch chain and and3 rise on the other leave the
replica cell's window 53, -18 and -5 ps from the delay line's own time at tt, sf_cold and
fs_hot. What differs is the window that the replica cell needs before the strobe: about 220 ps at
tt, 210 ps at sf_cold and 340 ps at fs_hot.

A DC operating point of one lvt cell reading at 1.62 V gives 177 uA at sf_cold and 105 uA at
fs_hot, and half the starved stack gives 180 uA and 115 uA, so the stack follows the cell. The
delay line as a whole does not. Its base grows only 1.18 times from sf_cold to fs_hot and its step
shrinks. The output inverter (pfet_01v8 over a minimum nfet_01v8) needs the node a full PMOS
threshold below VDD when cold, so its output crosses mid-supply with the node near 0.3 V at
sf_cold against 0.6 V at fs_hot, and the svt switch above the stack turns on late in the timing
wordline's slow edge at sf_cold. The window that the cell needed therefore took two codes at
sf_cold and nine at fs_hot.

The detector strobe also came before the replica wordline had fallen, by a different amount at
each corner, so part of the window was cut off unevenly. The array's sense enable did the same
(107 ps before the far end fell at tt).

## Attempts

Each attempt was run once without mismatch on the same deck copy, except H, which ran as
`signoff sim signoff/tsuru_buffer.toml split --samples 0`. The table gives the trim.

| Attempt | tt | sf_cold | fs_hot |
|---|---|---|---|
| design before this change | 6 | 3 | 10 |
| A: a fourth delay gate in the sense path | not run | 3 | 9 |
| B: an lvt switch above the stack | not run | 5 | 14 |
| D: no switch, the stack's pass gate on the timing wordline | not run | 6 | 15 |
| G: an lvt output inverter | 9 | 6 | 13 |
| H: A and B, and every delay load 1.6 times larger | not run | 3 | 7 |

B, D and G moved every corner up by two to five codes and kept or widened the spread. G also made
the steps uneven at sf_cold (one step of 4.3 to 5.4 ps on the delay_line bench, with loads 1.5
times larger), for a reason we did not find. A took one code off fs_hot. Larger loads shrink every
spread in codes, corners and mismatch alike, and H brought sf_cold and fs_hot within four codes,
but sf_cold stayed at the bottom.

## Fix

The fix is H with one more buf_2 in the launch chain:

- A fourth delay gate (dlygate4sd1_1) in the sense path, so the strobe and sense enable come as the
  far end falls (sense enable 4 ps after it and the strobe 30 ps before it at tt) and the kill
  ends nearly all of the development.
- The switch above the starved stack is nfet_01v8_lvt, so it conducts early in the timing
  wordline's edge at every corner.
- Every delay load (capacitor and switches) is 1.6 times larger. The delay_line bench at tt now
  gives steps of 21.6 to 26.0 ps (14.4 to 17.4 ps before).
- A buf_2 in the launch chain moves the codes up by about two steps. The longest tap's load grows
  from 6 um to 9 um of gate, so the write wordline keeps about its length.
- The precharge device of the trimmed node is 1.68 um wide in place of 0.84 um. With the larger
  loads the node took 1.2 ns to restore at ss_cold (delay_line bench, reset at code 15), and two
  of the six accesses of the access bench at ss_cold never started, most likely because sense
  enable, which holds the access flag in reset, had not yet fallen at the next clock edge. It now
  restores in 0.61 ns (0.80 ns before this change).

## Results

The tt run is the deck copy of the split above. The others are `signoff sim
signoff/tsuru_buffer.toml BENCH --corner CORNER`, with the decoder schematic and the slice and
replica cell array extracted where the bench's top holds them.

| Run | Trim | Figure |
|---|---|---|
| split, sf_cold, 8 samples | 4 to 6 | split 229.8 to 273.0 mV, no cal_fail |
| split, fs_hot, 8 samples | 8 to 11 | split 208.4 to 264.6 mV, no cal_fail |
| split deck copy, tt, no mismatch | 6 | split 277 mV, sense enable 4 ps after the far end falls |
| access, ss_cold | 7 | 4.626 ns (4.34 ns before), 3 of 3 bits |
| power, tt | 4 | 0.735 mW (0.724 mW before), 40 of 40 bits |
| split, sf_cold, 2 samples | 5 and 6 | split 281.0 and 288.8 mV |
| split, fs_hot, 2 samples | 9 and 10 | split 254.7 and 252.7 mV |
| split, fs_hot, 8 samples | 7 to 10 | split 205.3 to 282.0 mV, no cal_fail |

The first two eight-sample split runs and the tt run were made before the precharge device was
widened, the rest after it. Its wider drain and gate moved fs_hot down about one code (8 to 11
before, 7 to 10 after) and left the two sf_cold samples where they were. The delay_line bench with
every change in gives:

| Corner | Code 0 (ps) | Code 15 (ps) | Step (ps) | Longest tap (ps) | Reset (ps) |
|---|---|---|---|---|---|
| tt | 134 | 502 | 21.6 to 26.0 | 241 | 422 |
| ss_cold | 203 | 708 | 30.5 to 35.4 | 333 | 615 |
| ff_hot | 102 | 437 | 18.5 to 23.5 | 197 | 356 |
| sf_cold | 156 | 574 | 23.0 to 29.3 | 274 | 561 |
| fs_hot | 175 | 610 | 25.7 to 30.1 | 302 | 539 |

The mismatch spread is about three codes at each corner, and sf_cold and fs_hot now sit about four
codes apart in place of seven, so both keep two spare codes with two or three codes to spare (trim
4 at the bottom of sf_cold, 10 at the top of fs_hot). The split rose with the larger guard step and
with sense enable no longer cutting the window. Not run on this design: eight samples at sf_cold
with the wider precharge device, eight samples at tt, ss_cold and ff_hot, the March bench (the
slowest write is at sf_cold, and the split bench's two writes there passed) and the crossings of
the verification plan.

The wider precharge device and the lvt switch load the delay line's start input, which the timing
wordline drives. The timing wordline bench then put the copy 2.0 to 17.4 ps after the replica
wordline (four corners outside the own row's 10 ps). Two more of its far pitches carry no gate
(23 in place of 21), which brings the rise back to -6.6 to 6.4 ps and the fall to -3.4 to 19.1 ps,
with the energy ratio at 0.300 to 0.305 (timing_wordline bench at the five corners, schematic).

## Clean-clone run

`.ci/run` on a clean clone of the design as landed (split bench, eight samples a corner, far-bit top
with the extracted slice and replica cell array) gives:

| Corner | Trim over the samples | Split (mV) | Access bench trim and time |
|---|---|---|---|
| tt | 4 to 7 | 234 to 333 | 5, 2.90 ns |
| ss_cold | 7 to 10 | 201 to 328 | 8, 4.64 ns |
| ff_hot | 6 to 8 | 271 to 369 | 7, 2.31 ns |
| sf_cold | 4 to 7 | 196 to 325 | 5, 3.83 ns |
| fs_hot | 8 to 12 | 202 to 327 | 9, 3.72 ns |

No sample raised cal_fail, and every trim lies between 2 and 13. The same run met March C- at
every corner (codes 5 to 8), the reset row at tt and ss_cold, average power at 0.739 mW and the
timing wordline rows. The read access at typical, a stretch row, is 2.90 ns against 3 ns. The
crossings have not been run on this design.
