.subckt predecoder a0 a1 a2 en p0 p1 p2 p3 p4 p5 p6 p7 vdd vss
* ADDRESS COMPLEMENTS
XN0 b0 a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP0 b0 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 b1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 b1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 b2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 b2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* GATED LINES
* each line is a NAND2 with en and an inverter sized for four NAND3 inputs
Xgt0 t0 a0 en vdd vss predecoder_and2
Xgc0 c0 b0 en vdd vss predecoder_and2
Xgt1 t1 a1 en vdd vss predecoder_and2
Xgc1 c1 b1 en vdd vss predecoder_and2
Xgt2 t2 a2 en vdd vss predecoder_and2
Xgc2 c2 b2 en vdd vss predecoder_and2

* OUTPUTS
Xo0 p0 c2 c1 c0 vdd vss predecoder_and3
Xo1 p1 c2 c1 t0 vdd vss predecoder_and3
Xo2 p2 c2 t1 c0 vdd vss predecoder_and3
Xo3 p3 c2 t1 t0 vdd vss predecoder_and3
Xo4 p4 t2 c1 c0 vdd vss predecoder_and3
Xo5 p5 t2 c1 t0 vdd vss predecoder_and3
Xo6 p6 t2 t1 c0 vdd vss predecoder_and3
Xo7 p7 t2 t1 t0 vdd vss predecoder_and3
.ends

.subckt predecoder_and2 y a b vdd vss
XNA x a m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XNB m b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XPA x a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB x b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNY y x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPY y x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

.subckt predecoder_and3 y a b c vdd vss
* three-high stack at 1.26 um to match a 0.42 um single device
XNA x a m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55
XNB m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.1827 pd=1.55 ps=1.55
XNC m2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
XPA x a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB x b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC x c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drives eight row NAND2 inputs and 100 um of met1, about 35 fF
XNY y x vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPY y x vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
