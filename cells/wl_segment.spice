.subckt wl_segment a b vss pitches=1
* li1, 2.9 um by 0.17 um a cell pitch
R1 a b sky130_fd_pr__res_generic_l1 w=0.17 l={2.9*pitches}
* to substrate and both neighbouring lines, about 0.1 fF/um
C1 b vss {0.3f*wire_c*pitches}
.ends
