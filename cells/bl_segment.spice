.subckt bl_segment a b vss pitches=1
* met1, 1.6 um by 0.14 um a cell pitch
R1 a b sky130_fd_pr__res_generic_m1 w=0.14 l={1.6*pitches}
* to substrate and the paired line, about 0.12 fF/um
C1 b vss {0.2f*wire_c*pitches}
.ends
