# Lumped idle pass gates leaked as wide devices

The standby bench gave 26.3 uA for the whole macro at ff_hot with the clock stopped, against
0.85 uA for the array's cells. Such a current is far more than the periphery's widths explain, so
we split it by block before choosing a fix.

## Split by block

One run of the standby deck at ff_hot (schematic whole top, before the fix) printed the drain
current of every MOS device at the end of the transient. The table sums the devices that stand off
across more than 1.5 V, which carry the leakage of each path, by block of the top. They add up to
25.2 uA of the top's 25.5 uA.

| Block | Leakage (uA) |
|---|---|
| lumped idle pass gates, bl side (32 columns) | 5.15 |
| lumped idle pass gates, blb side (32 columns) | 5.15 |
| low predecoder | 3.53 |
| high predecoder | 3.42 |
| output latches and drivers (8 bits) | 2.79 |
| wordline drivers in the top (rows 0, 1, 32, 62, 63) | 1.43 |
| replica column, mostly its lumped idle drains | 1.24 |
| replica wordline | 1.08 |
| write drivers | 0.61 |
| timing wordline, detector and delay line | 0.70 |

## Cause

The tops stand for the 63 idle cells on each bitline with one wide pass gate (w = 26.46 um), and
the replica column stands for its 388 idle drains the same way. The kit picks a model bin by
width, and the wide bin has a lower threshold than the 0.42 um bin of the cell's own device. At
ff, 105 C, with 1.98 V across it, the wide lvt device leaks 202 nA, while 63 cell pass gates leak
13.8 nA (a three-device check deck at ff_hot). The lumps overstated the bitline leakage about 15
times.

The same split showed a second error, in the bench itself. The top holds only rows 0, 1, 32, 62 and
63 with their wordline drivers, so the other 59 drivers were missing from the standby current,
about 16 uA at ff_hot.

## Fix

- Each lump is now the cell's own device repeated with m (scripts/gen_tops.py, the replica
  column's idle drains and the replica ratio bench), so leakage and capacitance both stay in the
  cell's bin. The kit's mult parameter is set to the same count. Without it the kit draws the
  mismatch of one 0.42 um device for the whole lump, and a first CI run with m alone moved
  calibrated codes at ss_cold (sample 5 to code 11, see the note on cycle recovery at high codes).
  With mult the eight ss_cold samples calibrate to the codes they found before the change. The replica load ratio moved from 1.533 to 1.576 to 1.539 to 1.576 over the five
  corners.
- The standby bench adds one deselected wordline driver for the 59 rows without one, and counts the
  cells outside the top by their supply current alone, because the top's lumped pass gates already
  carry the bitline leakage.

After the fix the standby bench gives 0.223 uA at tt and 31.6 uA at ff_hot. The same device
listing, run again at ff_hot on the fixed deck (its top current came out 1.3 % above the bench's),
splits the top's 15.0 uA as below.

| Block | Leakage (uA) |
|---|---|
| low and high predecoders | 6.90 |
| output latches and drivers (8 bits) | 2.79 |
| wordline drivers in the top (5 rows) | 1.41 |
| replica wordline | 1.07 |
| lumped idle pass gates (64 bitlines) | 0.72 |
| timing wordline, detector and delay line | 0.68 |
| write drivers | 0.61 |
| replica column, control and the top's 64 cells | 0.15 |

With the 59 drivers outside the top (16.4 uA) the wordline drivers set the standby current at
ff_hot. Each leaks 0.28 uA through its 3.0 um pfet_01v8 pull-up, which stands off while its
wordline is low. An hvt pull-up or a longer channel would cut that at the cost of wordline rise
time. The specification asks for no standby figure and leaves a retention mode for later work, so
the drivers are unchanged.
