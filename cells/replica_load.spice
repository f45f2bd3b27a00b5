.subckt replica_load rwl rbl vdd vss
* REPLICA CELLS
* bitcell_lvt with qb and blb on vdd, so q holds 0 and rbl falls on every trial
XPGL0 rbl rwl q0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XPGR0 vdd rwl vdd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XPDL0 q0 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XPDR0 vdd q0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XPUL0 q0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XPUR0 vdd q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42

XPGL1 rbl rwl q1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XPGR1 vdd rwl vdd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XPDL1 q1 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XPDR1 vdd q1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XPUL1 q1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XPUR1 vdd q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42

XPGL2 rbl rwl q2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XPGR2 vdd rwl vdd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XPDL2 q2 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XPDR2 vdd q2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XPUL2 q2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XPUR2 vdd q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42

XPGL3 rbl rwl q3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XPGR3 vdd rwl vdd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XPDL3 q3 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XPDR3 vdd q3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XPUL3 q3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XPUR3 vdd q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42

* IDLE CELLS
* 388 bitcell_lvt with the wordline and q on vss, qb and blb on vdd. Each device of an idle cell is in
* parallel with the same device of every other, so each is written once with m=388. One wide device
* would not do: at tt, w=163 um holds 6 % more drain capacitance than 388 devices of 0.42 um.
* The copies share one mismatch draw, which only moves the leakage of off devices.
XIPGL rbl vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 m=388
XIPGR vdd vss vdd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 m=388
XIPDL vss vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=388
XIPDR vdd vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=388
XIPUL vss vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=388
XIPUR vdd vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=388
.ends
