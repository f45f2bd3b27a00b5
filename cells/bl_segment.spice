.subckt bl_segment a b vss pitches=1 lines=1
* met1, 3.235 um by 0.23 um a cell pitch, as drawn; lines side by side act as one wider line
R1 a b sky130_fd_pr__res_generic_m1 w={0.23*lines} l={3.235*pitches}
* 0.73 fF a pitch, extracted from the drawn cell inside a block (half of it to the column's vdd line)
C1 b vss {0.73f*wire_c*pitches*lines}
.ends
