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
  cell's bin. The replica load ratio moved from 1.533 to 1.576 to 1.539 to 1.576 over the five
  corners.
- The standby bench adds one deselected wordline driver for the 59 rows without one, and counts the
  cells outside the top by their supply current alone, because the top's lumped pass gates already
  carry the bitline leakage.

After the fix the standby bench gives 0.223 uA at tt and 31.6 uA at ff_hot. The wordline drivers
(16.4 uA outside the top) and the predecoders then set the standby current at ff_hot. The
periphery has no low-leakage or power-gated mode, which the specification leaves for later work.
