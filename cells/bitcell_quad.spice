.subckt bitcell_quad bl0 blb0 bl1 blb1 wl0 wl1 vdd vss
* one cell of each flavour boundary, as drawn: svt | lvtpg over lvtpg | lvt
X00 bl0 blb0 wl0 vdd vss bitcell_svt
X01 bl1 blb1 wl0 vdd vss bitcell_lvtpg
X10 bl0 blb0 wl1 vdd vss bitcell_lvtpg
X11 bl1 blb1 wl1 vdd vss bitcell_lvt
.ends
