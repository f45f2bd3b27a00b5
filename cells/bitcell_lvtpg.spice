.subckt bitcell_lvtpg bl blb wl vdd vss
* PASS GATES
* 0.42 um: least nfet_01v8_lvt width with a model, kept in every flavour for one footprint
XPGL bl wl q vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XPGR blb wl qb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71

* PULL-DOWNS
* 0.84 um: cell ratio 2 against the pass gate for read SNM, tables/gmid nfet_01v8_fs_hot
XPDL q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XPDR qb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26

* PULL-UPS
* 0.42/0.35 um: weak for writes, and long because an off 0.15 um pfet leaks about
* 50000 times more at ff_hot (tables/gmid pfet_01v8_ff_hot, 17.5 nA/um against 0.34 pA/um)
XPUL q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XPUR qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
.ends
