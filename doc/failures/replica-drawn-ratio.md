# Replica load ratio on the drawn slice

With the sense slice and the replica's cell array drawn and extracted, the drawn_ratio bench gave
1.34 to 1.41 over the five corners against the row's 1.5 to 1.6, while the schematic
replica_ratio bench gave 1.53 to 1.58. The drawn slice's data line carries about 14 fF of wiring
(6.2 fF of it between dl and dlb), where the schematic took 2.9 fF, so the array node was heavier
than the replica's copy of it.

The schematic data lines, in the tops and in the replica, were then made 19 bitline pitches of met1
(about 14 fF). The drawn ratio became 1.539 at tt, 1.481 at ff_hot and 1.601 at ss_cold. The rest
of the spread came from wire_c, because the replica's data-line copy was still schematic and its
capacitance moved 19 % with the corner, while the extracted slice's did not.

## Fix

The replica's periphery is now drawn by the same code that draws the slice's (replica_periphery).
It holds six copies of the open mux leg, the data-line precharge, the write driver and the data
lines with their spines, and five sense amplifiers held in reset, because the detector is the sixth
sense input on the replica bitline. Each copy therefore carries exactly the wiring of the slice's
data line, and both sides of the ratio follow the extracted corner in the same way. The copies'
rbl and rdl are joined in the netlist, not by drawn straps, so no wire is added that the array
node lacks. The closed legs (three for each copy) are mux_leg cells in the bench, as the array
node's closed legs are.

The schematic replica used 6.12 copies to centre the ratio. The fraction was dropped from the drawn
replica. It can only be drawn with devices under the kit's smallest width, and a kit device with a
fractional m stopped the transient at tt (timestep too small at the pfet's body node). With six
drawn copies the ratio is centred near 1.57 without it. The bitline precharge stays schematic
(6.12 copies of its devices).

## Result

`signoff run signoff/tsuru_core.toml` on the drawn replica, slice and replica extracted:

| Corner | Array node (fF) | Replica node a cell (fF) | Ratio |
|---|---|---|---|
| tt | 91.53 | 142.86 | 1.561 |
| ss_cold | 91.26 | 144.06 | 1.579 |
| ff_hot | 90.81 | 140.85 | 1.551 |
| sf_cold | 86.85 | 137.32 | 1.581 |
| fs_hot | 94.86 | 147.99 | 1.560 |

The ratio spreads over 1.551 to 1.581, so the row is met at every corner. The same run passes
Magic DRC, the kit's KLayout deck and netgen LVS on replica_periphery.
