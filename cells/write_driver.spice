.subckt write_driver dl dlb din wen vdd vss
* data inverter
XIN dinb din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP dinb din vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pull-down stacks
* 2.0 um stacks pull a data line and four legs of bitline to 0 V within 0.4 ns at ss_cold
XEL nl wen vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
XDL dl dinb nl vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
XER nr wen vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
XDR dlb din nr vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29

* high-side keepers
* weak cross-coupled pair holds the undriven line at vdd without fighting the stacks
XKL dl dlb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKR dlb dl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
