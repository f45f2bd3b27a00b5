# Average power over the limit

The power bench (whole top, tt, alternating write and read on row 63) gives 0.907 mW against the
specification's 0.8 mW (signoff run, schematic). The plan expected about 0.35 mW.

We split the supply current of one write and one read cycle in a separate run of the same deck
(tt, schematic, cycles at 240 ns and 250 ns). A write draws 10.2 pJ and a read 8.0 pJ. The idle
current with the clock running is 27 uA, so almost all of it is dynamic. Of the read's 8.0 pJ,
4.3 pJ flows in the half nanosecond about 4 ns after the clock edge, when the access ends and
precharge, the delay line and the sense-enable tree return to rest.

Attempts so far:
1. The figure above, with the design as it stands.
2. The array wordline closed at sense enable in reads, so that the 32 columns stop discharging
   their bitlines once the sense amplifiers have fired. The figure moved from 0.907 mW to
   0.901 mW (signoff sim, power, tt), so bitline discharge after sensing is not the main load, and
   the change was not kept.

The row stays open. The next step is a run with the macro's blocks on separate supplies, which
shows where the end-of-access charge goes.
