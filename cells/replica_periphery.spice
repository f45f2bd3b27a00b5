.subckt replica_periphery rbl rdl pre_n vdd vss
* six copies of the slice's periphery under its precharge, the sixth without a sense amplifier

Xmx0 rbl vdd rdl vdd vss vss vdd vss mux_leg
Xdp0 rdl vdd pre_n vdd dl_precharge
Xwd0 rdl vdd vss vss vdd vss write_driver
Xsa0 rdl vdd vss outp0 outn0 vdd vss sense_amp

Xmx1 rbl vdd rdl vdd vss vss vdd vss mux_leg
Xdp1 rdl vdd pre_n vdd dl_precharge
Xwd1 rdl vdd vss vss vdd vss write_driver
Xsa1 rdl vdd vss outp1 outn1 vdd vss sense_amp

Xmx2 rbl vdd rdl vdd vss vss vdd vss mux_leg
Xdp2 rdl vdd pre_n vdd dl_precharge
Xwd2 rdl vdd vss vss vdd vss write_driver
Xsa2 rdl vdd vss outp2 outn2 vdd vss sense_amp

Xmx3 rbl vdd rdl vdd vss vss vdd vss mux_leg
Xdp3 rdl vdd pre_n vdd dl_precharge
Xwd3 rdl vdd vss vss vdd vss write_driver
Xsa3 rdl vdd vss outp3 outn3 vdd vss sense_amp

Xmx4 rbl vdd rdl vdd vss vss vdd vss mux_leg
Xdp4 rdl vdd pre_n vdd dl_precharge
Xwd4 rdl vdd vss vss vdd vss write_driver
Xsa4 rdl vdd vss outp4 outn4 vdd vss sense_amp

Xmx5 rbl vdd rdl vdd vss vss vdd vss mux_leg
Xdp5 rdl vdd pre_n vdd dl_precharge
Xwd5 rdl vdd vss vss vdd vss write_driver
.ends
