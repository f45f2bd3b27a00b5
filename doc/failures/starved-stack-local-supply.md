# Starved stack with a local supply node

The starved stack of the delay line took vdd on its gates as a node name inside the subcircuit,
without vdd among its ports. ngspice makes such a node local to the subcircuit, so the gates floated
at 0 V, the stack never conducted and sense enable never fired. Nothing warned about it.

vdd is now a port of starved_stack and of every delay load, and each instance connects it.
