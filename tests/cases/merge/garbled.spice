.subckt pair bl vss
X0 bl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends pair
