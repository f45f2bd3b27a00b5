.subckt wordline_driver pa pb wl vdd vss
* row NAND2
XNA x pa m vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XNB m pb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XPA x pa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB x pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wordline inverter
* 3.0 um pull-up is about 1 kohm, well under the 6 kohm li1 wordline it drives
XNY wl x vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPY wl x vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
