.subckt precharge bl blb pre_n vdd
* pull-ups
* 0.7 um restores a full-swing 70 fF bitline in about 1 ns at ss_cold, well inside the precharge
* window, and keeps the load on pre_n light
XPBL bl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XPBR blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* equaliser
XEQ bl pre_n blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
