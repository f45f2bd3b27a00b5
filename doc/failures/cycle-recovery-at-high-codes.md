# An access at code 12 at ss_cold swallowed the next one

The model bench first ran its sixteen calibration trials back to back, one a cycle, on the control,
timing wordline, delay line and replica path (no array). At ss_cold the trial at code 13 never
started. The trial before it, at code 12, left the self-timed path still resetting at the next edge.

## Split of the reset

Times are from the 50 % crossings of that run (model bench path deck, schematic control and delay
line, extracted replica cell array, ss_cold), in ns after the edge of the code-12 trial.

| Event | Time |
|---|---|
| access ends, `act` and `start` fall | 4.7 |
| timing wordline (`twl`) falls | 8.0 |
| delay line output (`sae_raw`) falls | 9.0 |
| next clock edge | 10.06 |
| sense enable delay gates and `done` clear, `act` released | after 10.06 |

`act` is held in reset by `done_n` until the four sense-enable delay gates have passed the fall of
`sae_raw`. Most of the reset is the timing wordline's fall, which waits for the launch chain
(`start_d`) and then runs through its own stages, about 3.3 ns at ss_cold. The trial at code 11
recovered in time for the trial at code 12, so the edge lies between codes 11 and 12 at ss_cold.

## What it meant for the macro, before the fix

The calibrated code at ss_cold is 7 to 10 over the split bench's samples, so one or two codes of
margin remain. A back-to-back read or write at the calibrated code recovers in time (the March
bench runs an access every cycle at every corner and passes). A code carried from a hotter
calibration to ss_cold, or a higher trim at another corner, could lose accesses.

## Fix

The launch chain's last gate, a buf_1, is now an and2_1 whose second input is `start`
(cells/control.spice, `Xl10`). `start_d` then falls one gate after `start`, and the timing
wordline's enable (`start` or `start_d`) with it, instead of after the whole chain. The wordlines
are closed by the kill before `act` falls, so nothing else waits for `start_d`. Its rise is the
chain's as before, one gate type changed.

The model bench's path run now has no idle cycle between its sixteen trials, which run one a cycle
at codes 0 to 15, and after one idle cycle it runs a read, a write and a read at code 8, one a
cycle. It prints `lost_accesses`, the clock edges at which `act` did not rise, and the own row
`back_to_back_lost` holds it at 0 at every corner. The bench sets each trial's code half a cycle
before its edge, so a trial's reset runs through the delay line at the next trial's code: the
reset at every code from 1 to 15 is followed by an access in the next cycle. At ss_cold (`signoff
sim` of the model bench, schematic control and delay line, extracted replica cell array):

| Event, ns after the trial's edge | trial at 12 | trial at 13 | trial at 14 |
|---|---|---|---|
| code while the path resets | 13 | 14 | 15 |
| `act` falls | 4.58 | 4.62 | 4.65 |
| `start` falls | 4.81 | 4.85 | 4.88 |
| timing wordline falls | 6.42 | 6.45 | 6.48 |
| delay line output falls | 7.36 | 7.42 | 7.47 |
| detector strobe falls (the four gates passed) | 8.90 | 8.95 | 9.03 |
| next clock edge | 10.06 | 10.06 | 10.06 |
| next `act` rises | 10.54 | 10.54 | 10.54 |

The timing wordline now falls 1.6 ns after `start` in place of 3.3 ns after `act`, and the longest
reset, through code 15, ends about 1.0 ns before the next edge. lost_accesses was 0 at all five
sign-off corners. The trial at code 15 has no access after it, so its own rise through code 15 is
followed by an idle cycle; it ends `act` about 0.02 ns later than the trial at 14 does.

## A sample that failed at code 11

A CI run of the split bench at ss_cold, with the replica's idle drains briefly drawing the mismatch
of a single cell (see the note on lumped pass gates), calibrated sample 5 to code 11. That sample
then read one of its two bits wrong, with one access counted as a wrong wordline, and a split of
-355 mV. With its own mismatch draw the edge of cycle recovery can therefore lie at code 11, one
above the highest code that the ss_cold samples calibrate to (10). The split bench's samples at
the landed design calibrate to 7 to 10 at ss_cold, as before, so no sign-off row fails, but one
code of margin is all that is left at ss_cold.
