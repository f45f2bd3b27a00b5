# Calibration logic never reset in the macro benches

In the first macro runs ready never rose and the code stayed at 0 (split bench, far-bit top, tt).
The benches released rst_n 5 ns before the first clock edge. The logic runs in Icarus through
d_cosim, which passes an input on only when it changes, so a reset that was low from time zero
gave the Verilog no falling edge. The first clock edge then found rst_n high, and every register
of cal_fsm stayed unknown for the whole run.

The benches now hold rst_n low over two clock edges, so the registers are reset on an edge. The
logic bench in Icarus had always started its clock during reset, which is why it passed.
