.subckt dl_precharge dl dlb pre_n vdd
* pull-ups
* 1.4 um lifts a data line that a write left at 0 V within the precharge window at ss_cold
XPDL dl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XPDR dlb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38

* equaliser
XEQ dl pre_n dlb vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
.ends
