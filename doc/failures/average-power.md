# Average power over the limit

The first circuit gave 0.907 mW on the power bench (whole top, tt, alternating write and read on
row 63) against the specification's 0.8 mW (signoff run, schematic, estimated wire loads). Closing
the array wordline at sense enable alone gave 0.901 mW and was not kept.

## Where it went

A run of the power deck with each block on its own 0 V supply branch (the branches sum to the
total) put a read at 8.5 pJ and a write at 9.7 pJ. Bitline precharge took 3.3 pJ a read, because
the far end of the wordline fell 1.27 ns after sense enable and every column bottomed out. In a
write, wen and wsel stayed on for 0.3 to 0.4 ns after precharge began and the drivers fought it
(about 1.6 pJ). The pre_n driver took 0.78 pJ, the timing wordline 0.53 pJ, the launch chain
0.40 pJ and the longest delay tap 0.29 pJ, in reads too.

## Steps

Every figure is from `signoff sim signoff/tsuru_buffer.toml power --corner tt` on the schematic.

| Step | Change | Average power |
|---|---|---|
| 0 | first circuit | 0.907 mW |
| 1 | write enable ends with the access flag before precharge, the longest tap discharges in writes only, and the delay line's output closes the array and replica wordlines in reads and trials (far end 0.42 ns after sense enable at tt) | 0.796 mW |
| 2 | sense enable two delay gates after that kill, with the same two gates in the launch chain (far end 0.17 ns after sense enable) | 0.762 mW |
| 3 | drawn wire loads (bitline 3.235 um and 0.73 fF a cell, wordline 2.75 um and 0.74 fF a cell) and the map run again | 1.047 mW |
| 4 | the write wordline closed at the longest tap as well | 0.997 mW |
| 5 | a third delay gate on both paths (far end about 60 ps after sense enable), precharge 0.7 um with a 0.42 um equaliser, data-line precharge 1.4 um with 0.7 um, and a pre_n driver three quarters of buf_16 | 0.922 mW |
| 6 | longest tap 24 units in place of 48 to 64, so the write wordline is open about 0.55 ns at tt in place of 0.9 ns | 0.789 mW |
| 7 | data lines at the drawn slice's 14 fF in place of 2.9 fF, and the third delay gate taken out of the launch chain (see the note on the launch chain) | 0.848 mW |
| 8 | a third delay gate back in the launch chain | 0.827 mW |
| 9 | launch chain of two delay gates and two buffers, longest tap 12 units, and the timing wordline a scaled copy (0.30 of the full copy's energy, timing_wordline bench) | 0.726 mW |
| 10 | delay loads 1.6 times larger with a precharge device twice as wide, a fourth delay gate in the sense path, a third buffer in the launch chain and the longest tap's load grown with it (see the note on the delay range) | 0.735 mW |
| 11 | two more gate-free pitches at the timing wordline's far end, for the heavier delay-line input (`.ci/run` on a clean clone) | 0.739 mW |

Step 3 is not a design change. The drawn cell's bitline is twice as long as estimated and carries
3.6 times the wire capacitance, so bitline precharge grew with it.

The supply split of step 4 (same deck, each block on its own branch, 1.005 mW in that run):

| Block | mW |
|---|---|
| bitline precharge | 0.450 |
| control (clock, registers, pre_n, launch and sense chains) | 0.227 |
| data-line precharge | 0.079 |
| timing wordline | 0.068 |
| predecoders | 0.042 |
| delay line | 0.035 |
| sense amplifiers | 0.035 |
| data registers | 0.024 |
| wordline drivers | 0.019 |
| dout latches | 0.017 |
| write drivers and cells | 0.009 |

After step 4 a read still swung every bitline by about 0.55 V, and a write swung the 24
half-selected columns by about 1.4 V, since their wordline stayed open for 0.9 ns. Steps 5 and 6
went after those two. A shorter launch chain lengthens the write wordline by the same time, since
the write ends at a fixed tap of the delay line, so step 9 shortened the tap with it. The March
bench at sf_cold, the slowest write, passed with the write wordline open 0.44 ns at step 6; step 9
leaves it about 60 ps longer.

The row is met. It is kept as a row that fails CI when missed.
