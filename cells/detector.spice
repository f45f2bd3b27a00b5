.subckt detector rbl strobe clear div_en fire vdd vss
* COMPARATOR AND DECISION LATCH
* rbl on the inn side, so fire rises when rbl is below the tap at the strobe
Xsa tap rbl strobe outp outn vdd vss sense_amp
Xlatch outp outn clear fire vdd vss detector_latch

* DIVIDER
* eighteen equal high_po segments, one above the tap, hold the tap 5.5 % below vdd with the switch's
* few hundred ohms counted in; equal segments keep the ratio over process and temperature
XRtop vdd tap vss sky130_fd_pr__res_high_po_0p35 l=10
XR1 tap d1 vss sky130_fd_pr__res_high_po_0p35 l=10
XR2 d1 d2 vss sky130_fd_pr__res_high_po_0p35 l=10
XR3 d2 d3 vss sky130_fd_pr__res_high_po_0p35 l=10
XR4 d3 d4 vss sky130_fd_pr__res_high_po_0p35 l=10
XR5 d4 d5 vss sky130_fd_pr__res_high_po_0p35 l=10
XR6 d5 d6 vss sky130_fd_pr__res_high_po_0p35 l=10
XR7 d6 d7 vss sky130_fd_pr__res_high_po_0p35 l=10
XR8 d7 d8 vss sky130_fd_pr__res_high_po_0p35 l=10
XR9 d8 d9 vss sky130_fd_pr__res_high_po_0p35 l=10
XR10 d9 d10 vss sky130_fd_pr__res_high_po_0p35 l=10
XR11 d10 d11 vss sky130_fd_pr__res_high_po_0p35 l=10
XR12 d11 d12 vss sky130_fd_pr__res_high_po_0p35 l=10
XR13 d12 d13 vss sky130_fd_pr__res_high_po_0p35 l=10
XR14 d13 d14 vss sky130_fd_pr__res_high_po_0p35 l=10
XR15 d14 d15 vss sky130_fd_pr__res_high_po_0p35 l=10
XR16 d15 d16 vss sky130_fd_pr__res_high_po_0p35 l=10
XR17 d16 dbot vss sky130_fd_pr__res_high_po_0p35 l=10
XSW dbot div_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAP DECOUPLING
* about 100 fF, near the replica bitline, so kickback moves both inputs alike
XCT vss tap vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
