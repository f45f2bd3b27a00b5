.subckt dl_precharge dl dlb pre_n vdd
* pull-ups
* 2.0 um lifts a data line that a write left at 0 V within the precharge window at ss_cold
XPDL dl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDR dlb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* equaliser
XEQ dl pre_n dlb vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
