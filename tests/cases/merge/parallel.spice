* three idle pass gates, one written source first, a different gate and a resistor
.subckt pair bl wl vdd vss
X0 bl vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.12 pd=1.4 as=0.3 ps=3 w=0.42 l=0.15
X1 bl vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.12 pd=1.4 as=0 ps=0 w=0.42 l=0.15
X2 vss vss bl vss sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=0.12 ps=1.4 w=0.42 l=0.15
X3 bl wl q vss sky130_fd_pr__nfet_01v8_lvt ad=0.12 pd=1.4 as=0.06 ps=0.7 w=0.42 l=0.15
X4 vdd q vdd vdd sky130_fd_pr__pfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=0.35 m=2
X5 vdd q vdd vdd sky130_fd_pr__pfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=0.35
Cw0 bl vss 2e-15
Cw1 vss bl 1.5f
Cw2 bl wl 3e-17
Cw3 vss vss 1e-15
Rfloat0 q 0 1e15
.ends pair
