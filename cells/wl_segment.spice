.subckt wl_segment a b vss pitches=1
* li1, 2.75 um by 0.17 um a cell pitch, as drawn
R1 a b sky130_fd_pr__res_generic_l1 w=0.17 l={2.75*pitches}
* 0.74 fF a pitch, extracted from the drawn cell inside a block (mostly to the vss rail)
C1 b vss {0.74f*wire_c*pitches}
.ends
