# Lumped loads written with fingers

The first lumped loads of the tops (idle cells' pass gates, unsimulated gate inputs) were single
kit devices with nf set to the number of fingers they stood for. ngspice chose the model bin by the
total width and then evaluated it at the finger width, far outside the bin, where u0 and vsat turn
negative. The loads then conducted instead of loading.

Every lump is now one wide device with nf=1. Its junction areas and perimeters are the sum of the
fingers it stands for, so its capacitance is unchanged (scripts/gen_tops.py, function mos).

The idle pass gates were later changed again, to the cell's own device repeated with m, because a
wide device leaks as another bin (see the note on lumped pass gates that leaked as wide devices).
