# Delay measured across the power-up ramp

The first delay_line bench measured from the first crossing of start and sae. Both nodes cross half
of vdd during the supply ramp, so the first steps came out as the ramp's timing and not the line's.

Each measure now opens its window after the supply has settled.
