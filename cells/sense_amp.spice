.subckt sense_amp inp inn sae outp outn vdd vss
* TAIL
XTAIL tail sae vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR
* 1 um2 of gate each for an offset sigma near 3 mV, because the detector is a copy of this block
XINP dp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=0.58 as=0.58 pd=4.29 ps=4.29
XINN dn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=0.58 as=0.58 pd=4.29 ps=4.29

* CROSS-COUPLED PAIRS
XNN outn outp dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
XNP outp outn dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
XPN outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XPP outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58

* RESET
XRON outn sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XROP outp sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XRDN dn sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XRDP dp sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
.ends
