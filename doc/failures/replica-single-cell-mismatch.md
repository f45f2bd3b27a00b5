# Replica timing spread from a single replica cell

The first bitline_split run with mismatch (far-bit top, tt, 8 samples, schematic) calibrated to
codes from 3 to 15. Two samples gave 78 mV and 79 mV of split, below the specification's 100 mV,
and one raised cal_fail because the detector never fired. The replica column held one lvt cell.
By hand, its read current has a mismatch sigma of roughly 15 % (about 22 mV of Vt sigma on an lvt
device of that size). Each code step moves the array split by about 25 mV at tt, so the replica
cell alone spread the split by well over 100 mV.

The replica column is now four slices in parallel, each a full copy of the old column (cell,
bitline, idle drains, mux leg and data-line copy). Each cell keeps its own share of the load, so
the load ratio hardly moves (2.87 against 2.94 before, replica_ratio at tt), while the replica
current averages four cells. The same eight samples then calibrated to codes 8 to 11 and gave
224 mV to 343 mV of split (signoff sim, split, tt).
