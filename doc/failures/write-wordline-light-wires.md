# The far cell was not written with slow gates and light wires

At ss, 1.62 V, -40 C with the kit's low resistor and capacitor corners and wire_c 0.81, the far
cell (row 63, column 31) kept its old value after a write of the other value. The `far_write`
bench (far-bit top, sense slice and replica load extracted, decoder and wordline schematic, no
mismatch) read 2 of its 5 bits wrong, and the write wordline at column 31 peaked at 0.88 to 0.98 V
and stayed above half supply for 100 to 160 ps. No sign-off corner pairs slow devices with light
wires, and the crossing runs paired light wires only with sf.

## Split of the write window

The write wordline enable opened at `start_d`, the end of the launch chain of kit gates, and
closed at `write_end`, the delay line's write stage, which started when the timing wordline
reached its far end. The times below are from the first write of that bench, in ns after the clock
source's edge. They were taken with ngspice on copies of the runs' decks that save the inner nets
(landed design, no mismatch).

| Phase | ss_cold | ss, light wires |
|---|---|---|
| clock edge to `start` | 1.20 | 1.19 |
| launch chain, `start` to `start_d` | 1.24 | 1.24 |
| timing wordline, `start` to its far end | 1.20 | 1.03 |
| write stage, timing wordline to `write_end` | 0.58 | 0.50 |
| `start_d` to `write_end` | 0.54 | 0.28 |
| array wordline enable open | 0.65 | 0.37 |
| enable to the row driver's output rising | 0.75 | 0.69 |
| row driver's peak | 1.48 V | 1.07 V |
| column 31 above half supply | 0.45 | 0.13 |
| column 31 peak | 1.29 V | 0.92 V |

The timing wordline follows the wires and the launch chain follows the gates. With light wires the
timing wordline arrived 0.22 ns before the chain's end, the write stage ended 0.28 ns after it,
and the enable was closed before the row driver had risen. The predecoder, its line and the row
driver then passed only what was left of a 0.37 ns pulse.

## Attempts

Each attempt makes the write stage wait for the launch chain as well as for the timing wordline,
so the window cannot fall below the stage's own delay. Figures are from `signoff sim` of the
`far_write` and `power` benches, one run a corner, no mismatch, except where marked.

| Attempt | Write stage starts at the later of the timing wordline and | Column 31 at ss, light wires | Column 31 at tt | Power at tt | Codes at ss, light wires and tt |
|---|---|---|---|---|---|
| landed design | (the timing wordline alone) | 0.88 to 0.98 V, 100 to 160 ps, 2 of 5 bits wrong | 1.52 V, 390 ps | 0.728 mW (sign-off run) | 11, 5 |
| 1 | an and2 of `start_d` and the write mode | 1.51 V, 530 ps, 5 of 5 bits right | 1.58 V, 455 ps (deck copy) | 0.759 mW | 12, 6 |
| 2 | an and2 of the chain's last input (`start_l9`) and the write mode, beside the chain's last gate | 1.37 V, 370 to 390 ps, 5 of 5 bits right | 1.55 V, 420 ps | 0.734 mW | 11, 6 |
| 3 | the and2 of attempt 2 behind a buf_1 | 1.45 V, 460 ps, 5 of 5 bits right | 1.56 V, 430 to 440 ps | 0.737 mW | 11, 6 |

Attempt 1 loads `start_d`, which launches the array and replica wordlines in reads and trials, and
the code at the light-wire crossing moved from 11 to 12. Attempt 2 leaves `start_d` alone but gives
the far cell about the pulse that fs_hot had before (1.28 V, 360 ps). Attempt 3 is kept. Its
buf_1 adds one gate's delay, which is longest where the row path's gates lose most of the pulse:
80 ps more above half supply at the far cell at the light-wire crossing, 15 ps more at tt. The tt
code read 6 in every attempt against 5 before, in this one nominal run.

## Fix

`cells/control.spice` drives the delay line's write input with `write_start`, an and2_1 of the
write mode and a buf_1 copy of the chain's last gate. The write stage's two series devices take
the timing wordline and `write_start`, so it starts at the later of the two. At the light-wire
crossing (same deck copy, first write) `write_start` rises at 2.53 ns, 0.31 ns after the timing
wordline and 0.07 ns after `start_d`, `write_end` at 2.93 ns, and the enable is open 0.58 ns. The
row driver peaks at 1.51 V and column 31 at 1.45 V, above half supply for 0.45 ns.

## Runs after the fix

`far_write` with 32 mismatch samples from seed 101 (`signoff sim ... --samples 32 --seed 101`,
outside CI, far-bit top with the slice extracted), besides the nominal run:

| Corner | Bits read wrong | Codes | Worst run | Its column-31 write wordline |
|---|---|---|---|---|
| ss, 1.62 V, -40 C, low res and cap | 0 of 165 | 9 to 13 | seed 1010025 | 1.40 V peak, 408 ps above half supply |
| fs_hot | 0 of 165 | 8 to 12 | seed 1010025 | 1.34 V peak, 402 ps above half supply |

`split` with the same 32 samples (seed 101) at the five sign-off corners and at the light-wire
crossing. Each sample writes the far cell with 0 and then 1 and reads it after each write, so it
checks a write of the far cell as well as the split:

| Corner | Bits read wrong | Calibrations failed | Codes | Least split | Worst run |
|---|---|---|---|---|---|
| tt | 0 of 64 | 0 | 5 to 7 | 192.4 mV | seed 1010016 |
| ss_cold | 0 of 64 | 0 | 6 to 10 | 152.9 mV | seed 1010003 |
| ff_hot | 0 of 64 | 0 | 6 to 9 | 217.3 mV | seed 1010016 |
| sf_cold | 0 of 64 | 0 | 3 to 7 | 132.9 mV | seed 1010021 |
| fs_hot | 0 of 64 | 0 | 8 to 12 | 164.2 mV | seed 1010016 |
| ss, 1.62 V, -40 C, low res and cap | 0 of 64 | 0 | 9 to 13 | 140.4 mV | seed 1010003 |

`far_write` itself ran with 32 samples at the light-wire crossing and fs_hot only. At tt, ss_cold,
ff_hot and sf_cold the far cell's writes with mismatch are the split bench's above.

The sign-off run of `.ci/run` after the fix (eight samples a corner, the default draw) calibrated
its sample 2 to code 15 at fs_hot, the top of the range, with 318 mV of split and no failed
calibration. With the write tap's buf_1 fed from vdd in place of the launch chain, so that the
chain carries no added load and the draw stays the same, the same two samples of `split` at fs_hot
gave code 15 again for sample 2 and 9 in place of 10 for sample 1. The draw sets that code, and in
the runs compared the write tap's load moved a code by one step or none; `signoff/pending` keeps
the spare codes open.

The crossing runs of the current design (crossing runs note) read all 320 bits of the March bench
at ss, 1.62 V, -40 C with low res and cap (code 10) and at ff, 1.98 V, 105 C with high res and cap
(code 5), and the far cell's write wordline at the latter peaked at 1.61 V for 442 ps to 446 ps.
