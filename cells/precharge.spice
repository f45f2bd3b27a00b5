.subckt precharge bl blb pre_n vdd
* pull-ups
* 1.0 um restores a full-swing 60 fF bitline in well under 1 ns at ss_cold
XPBL bl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBR blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* equaliser
XEQ bl pre_n blb vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
