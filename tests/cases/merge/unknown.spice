.subckt pair bl vss
L0 bl vss 1n
.ends pair
