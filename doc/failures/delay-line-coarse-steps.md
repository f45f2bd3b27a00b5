# Delay line steps and firing at code 0

The first delay line was a chain of inverters starved by lvt stacks, with the code choosing a tap.
At tt its steps were uneven and too coarse for the guard step to mean anything, and the fixed part
of the path (launch, buffers and read gate) already took longer than the replica bitline needed to
reach the detector's threshold. The detector then fired at code 0 and calibration ended in cal_fail.

We replaced the chain with a single stage. A node precharges while start is low, and a stack of the
far cell's lvt devices, twice its size, discharges it when start rises. The code switches
binary-weighted gate capacitance onto the node, so each code adds one step. The replica bitline load
was raised to about 2.9 times the array's sensed node, which puts the trip well after the fixed part.
The schematic delay_line run at tt now gives 95 ps at code 0, 260 ps at code 15 and steps between
9.3 ps and 11.8 ps (signoff sim, delay_line, tt).
