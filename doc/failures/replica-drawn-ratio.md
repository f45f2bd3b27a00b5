# Replica load ratio on the drawn slice

With the sense slice and the replica's cell array drawn and extracted, the drawn_ratio bench gave
1.34 to 1.41 over the five corners against the row's 1.5 to 1.6, while the schematic
replica_ratio bench gave 1.53 to 1.58. The drawn slice's data line carries about 14 fF of wiring
(6.2 fF of it between dl and dlb), where the schematic took 2.9 fF, so the array node was heavier
than the replica's copy of it.

The schematic data lines, in the tops and in the replica, are now 19 bitline pitches of met1 (about
14 fF). The drawn ratio is then 1.539 at tt, 1.481 at ff_hot and 1.601 at ss_cold. The rest of the
spread comes from wire_c: the replica's data-line copy is still schematic and its capacitance moves
19 % with the corner, while the extracted slice's does not. The fix is to draw the replica's
data-line copy with the replica's cell array. Until then the row stays on the pending list.
