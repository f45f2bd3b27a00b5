# Failed split calibrations counted at typical only

The own row split_cal_fail must fail any corner at which a split sample fails to calibrate. It
was declared with its eight samples but without a list of corners, and a sampled row without one
is judged at the typical corner alone. The row therefore read the eight tt samples only, and
signoff printed "split_cal_fail is 0 in every sample" while the split bench also ran at the other
four corners.

In `.ci/run` on a clean clone of the design with the drawn replica periphery (64 minutes, SIGNOFF
OPEN), sample 6 at sf_cold raised cal_fail: the detector had not fired by code 14, so the code was
held at 15. Its post log shows cal_fail = 1, trim = 15 and a split of 366 mV. The row still passed,
and the item had been taken off the pending list after an earlier run in which the same blind spot
hid the sf_cold samples.

Fix: the row lists the five corners, as the bitline split row does, so all 40 samples are counted.
In the same state of the design, sample 6 at sf_cold fails in every rerun with signoff's ngspice
set-up, so the failure is repeatable. It fired at code 0, at the bottom of the range where the
other sf_cold samples sat (codes 2 to 5). The delay line and sense path were then re-centred (see
the note on the delay range over corners), and `.ci/run` on a clean clone of the landed design
counts no failed calibration in any of the 40 samples.
