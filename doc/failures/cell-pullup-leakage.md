# Cell pull-up leakage

The first gm/ID tables (scripts/gmid.py, schematic, ff_hot) showed the minimum-length pfet_01v8 as the leakiest device in the cell. At 105 C and 1.98 V a 0.42/0.15 pull-up that is off leaks about 7.8 nA, while an off nfet_01v8_lvt of the same size leaks about 0.22 nA and an nfet_01v8 about 0.03 nA (a single-device operating-point run at ff_hot). Every flavour keeps one off pull-up, so with L = 0.15 the three flavours leaked almost the same and no map could reach the 15 % saving.

The pull-ups were lengthened to 0.42/0.35 in all three cells, which brings the off pfet to about 5 pA at ff_hot, below the svt pull-down. The footprint is still shared. The weaker pull-up helps writes and costs about 25 mV of read SNM at tt (schematic, 30 mismatch samples, benches/snm.sp).
